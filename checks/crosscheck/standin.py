#!/usr/bin/env python3
"""Stand-in Liberty for testing the cross-check machinery before the real one exists.

  standin.py skeleton CORNER OUT.lib           og_sdfso_4 with every entry type, values 0
  standin.py fill SKELETON.lib MEASURED.json OUT.lib
                                               the same with this bench's measured values
The stand-in proves only that reading, comparing and the failing cases work; it is never a
characterisation (unchecked table entries stay 0) and it lives under build/ only.
"""
import itertools
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "..", "common"))
import entries as E     # noqa: E402
import liberty as L     # noqa: E402
import rules            # noqa: E402

SLEWS = [0.01, 0.025, 0.05, 0.1, 0.2, 0.5, 1.5]
LOADS = [0.0005, 0.0015, 0.005, 0.015, 0.05, 0.15, 0.5]
SO_LOADS = [0.0005, 0.002, 0.005, 0.01, 0.02]
CSLEWS = [0.01, 0.1, 0.5]


def q(xs):
    return '"%s"' % ", ".join("%g" % x for x in xs)


def table(kind, tmpl, i1, i2=None, ind="      "):
    out = ['%s%s ("%s") {' % (ind, kind, tmpl), '%s  index_1 (%s);' % (ind, q(i1))]
    if i2 is None:
        out.append("%s  values (%s);" % (ind, q([0] * len(i1))))
    else:
        out.append("%s  index_2 (%s);" % (ind, q(i2)))
        out.append("%s  values (%s);" % (ind, ", ".join(q([0] * len(i2)) for _ in i1)))
    return out + [ind + "}"]


def skeleton(corner):
    c = rules.CORNERS[corner]
    v = float(c["vdd"])
    L_ = ['library ("ogle_standin__%s") {' % corner,
          '  delay_model : "table_lookup";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
          '  leakage_power_unit : "1nW";', '  current_unit : "1mA";', '  capacitive_load_unit (1, "pf");',
          '  nom_voltage : %g;' % v, '  nom_temperature : %g;' % float(c["temp"])]
    for e in ("rise", "fall"):
        L_ += ['  input_threshold_pct_%s : 50;' % e, '  output_threshold_pct_%s : 50;' % e,
               '  slew_lower_threshold_pct_%s : 20;' % e, '  slew_upper_threshold_pct_%s : 80;' % e]
    L_ += ['  slew_derate_from_library : 1;',
           '  lu_table_template ("delay") { variable_1 : input_net_transition; '
           'variable_2 : total_output_net_capacitance; index_1 (%s); index_2 (%s); }' % (q(SLEWS), q(LOADS)),
           '  lu_table_template ("cons") { variable_1 : related_pin_transition; '
           'variable_2 : constrained_pin_transition; index_1 (%s); index_2 (%s); }' % (q(CSLEWS), q(CSLEWS)),
           '  lu_table_template ("mpw") { variable_1 : related_pin_transition; index_1 (%s); }' % q(CSLEWS),
           '  power_lut_template ("pin_power") { variable_1 : input_transition_time; index_1 (%s); }' % q(SLEWS),
           '  power_lut_template ("arc_power") { variable_1 : input_transition_time; '
           'variable_2 : total_output_net_capacitance; index_1 (%s); index_2 (%s); }' % (q(SLEWS), q(LOADS)),
           '  cell ("og_sdfso_4") {', '    area : 0;', '    cell_leakage_power : 0;']
    for st in itertools.product((0, 1), repeat=5):
        w = "&".join(("" if b else "!") + p for p, b in zip(("CLK", "D", "SE", "SI", "Q"), st))
        L_.append('    leakage_power () { when : "%s"; value : 0; }' % w)
    L_ += ['    ff ("IQ", "IQN") { clocked_on : "CLK"; next_state : "(D&!SE) | (SI&SE)"; }']
    for pin in ("CLK", "D", "SE", "SI"):
        L_ += ['    pin ("%s") {' % pin, '      direction : input;', '      capacitance : 0;',
               '      rise_capacitance : 0;', '      fall_capacitance : 0;']
        if pin == "CLK":
            L_ += ['      clock : true;', '      internal_power () {'] + \
                table("rise_power", "pin_power", SLEWS, ind="        ") + \
                table("fall_power", "pin_power", SLEWS, ind="        ") + ['      }']
            L_ += ['      timing () {', '        related_pin : "CLK";', '        timing_type : min_pulse_width;'] + \
                table("rise_constraint", "mpw", CSLEWS, ind="        ") + \
                table("fall_constraint", "mpw", CSLEWS, ind="        ") + ['      }']
        else:
            for tt in ("setup_rising", "hold_rising"):
                L_ += ['      timing () {', '        related_pin : "CLK";', '        timing_type : %s;' % tt] + \
                    table("rise_constraint", "cons", CSLEWS, CSLEWS, "        ") + \
                    table("fall_constraint", "cons", CSLEWS, CSLEWS, "        ") + ['      }']
        L_.append('    }')
    for pin, loads in (("Q", LOADS), ("SO", SO_LOADS)):
        L_ += ['    pin ("%s") {' % pin, '      direction : output;', '      function : "IQ";',
               '      internal_power () {', '        related_pin : "CLK";'] + \
            table("rise_power", "arc_power", SLEWS, loads, "        ") + \
            table("fall_power", "arc_power", SLEWS, loads, "        ") + ['      }']
        L_ += ['      timing () {', '        related_pin : "CLK";', '        timing_type : rising_edge;',
               '        timing_sense : non_unate;']
        for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            L_ += table(t, "delay", SLEWS, loads, "        ")
        L_ += ['      }', '    }']
    L_ += ['  }', '}']
    return "\n".join(L_) + "\n"


def fill(skel, measured, out):
    lib = L.read(skel)
    cell = E.cell_of(lib, "og_sdfso_4")
    with open(measured) as f:
        m = json.load(f)
    plain = [c for c in m["checks"] if "sum" not in c["loc"]]
    sums = sorted((c for c in m["checks"] if "sum" in c["loc"]), key=lambda c: "rise+fall" in c["name"])
    for c in plain + sums:
        loc = c["loc"]
        if "sum" in loc:
            now = sum(k * E.get(lib, cell, p) for k, p in loc["sum"])
            k, p = loc["sum"][1]                    # the Q arc part takes up the difference
            E.set_value(lib, cell, p, E.get(lib, cell, p) + (c["measured"] - now) / k)
        else:
            E.set_value(lib, cell, loc, c["measured"])
    L.write(lib, out)


if __name__ == "__main__":
    if sys.argv[1] == "skeleton":
        with open(sys.argv[3], "w") as f:
            f.write(skeleton(sys.argv[2]))
    else:
        fill(*sys.argv[2:5])
