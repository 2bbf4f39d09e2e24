"""Where a checked figure lives in a Liberty cell, and how to read or change it.

A locator is a small dict (it is stored in measured.json and in the test cases):
  {"pin": "Q", "related": "CLK", "timing_type": "rising_edge", "table": "cell_rise", "at": {var: x}}
  {"pin": "CLK", "timing_type": "min_pulse_width", "table": "rise_constraint", "at": {...}}
  {"pin": "CLK", "attr": "min_pulse_width_high"}           (pin attribute form of the same)
  {"pin": "D", "attr": "rise_capacitance"}
  {"pin": "CLK", "power": "rise_power", "related": None, "state": {...}, "at": {...}}
  {"leakage": {state}}   or   {"cell_attr": "cell_leakage_power"}
"at" maps the template's variable names to index values, so the axis order of the table
does not matter; a table that lacks the index value is an error, not an interpolation.
"""
import liberty as L

UNITS = {"ns": 1e-9, "ps": 1e-12, "us": 1e-6, "pf": 1e-12, "ff": 1e-15, "nf": 1e-9,
         "nw": 1e-9, "pw": 1e-12, "uw": 1e-6, "mw": 1e-3, "w": 1.0, "v": 1.0, "mv": 1e-3}


def _unit(s):
    s = L.unquote(s).strip().lower()
    num = "".join(c for c in s if c in "0123456789.")
    return float(num or 1) * UNITS[s[len(num):]]


def units(lib):
    """SI value of one Liberty unit of time, capacitance, leakage power and internal energy."""
    cap = lib.complex("capacitive_load_unit")
    c = float(cap.args[0]) * UNITS[L.unquote(cap.args[1]).lower()]
    v = _unit(lib.attr("voltage_unit", '"1V"'))
    return {"time": _unit(lib.attr("time_unit")), "cap": c,
            "leak": _unit(lib.attr("leakage_power_unit")), "energy": c * v * v}


def cell_of(lib, name):
    return lib.group("cell", name)


def _var(s):
    return L.unquote(s or "").strip()


def _timing(cell, loc):
    pin = cell.group("pin", loc["pin"])
    found = []
    for t in pin.groups("timing"):
        if _var(t.attr("timing_type")) != loc["timing_type"]:
            continue
        rel = _var(t.attr("related_pin"))
        if loc.get("related") and rel != loc["related"]:
            continue
        if t.groups(loc["table"]):
            found.append(t)
    if len(found) != 1:
        raise KeyError("%d timing groups of pin %s with %s/%s and a %s table"
                       % (len(found), loc["pin"], loc.get("related"), loc["timing_type"], loc["table"]))
    return found[0].group(loc["table"])


def _power(cell, loc):
    pin = cell.group("pin", loc["pin"])
    found = []
    for g in pin.groups("internal_power"):
        rel = _var(g.attr("related_pin")) or None
        if rel != loc.get("related"):
            continue
        w = g.attr("when")
        if w is not None and not L.when_true(w, loc["state"]):
            continue
        if g.groups(loc["power"]):
            found.append(g)
    if len(found) != 1:
        raise KeyError("%d internal_power groups of pin %s related %s for state %s"
                       % (len(found), loc["pin"], loc.get("related"), loc.get("state")))
    return found[0].group(loc["power"])


def table_group(cell, loc):
    if "power" in loc:
        return _power(cell, loc)
    return _timing(cell, loc)


def _axes(tab, at):
    names = [_var(v) for v in tab.var]
    if sorted(names) != sorted(at):
        raise KeyError("table variables %s, checked at %s" % (names, sorted(at)))
    return [at[n] for n in names]


def get(lib, cell, loc):
    """Value of the located entry in Liberty units."""
    if "missing" in loc:
        raise KeyError("missing when measured: " + loc["missing"])
    if "cell_attr" in loc:
        return float(cell.attr(loc["cell_attr"]))
    if "leakage" in loc:
        return float(_leak_group(cell, loc["leakage"]).attr("value"))
    if "attr" in loc:
        v = cell.group("pin", loc["pin"]).attr(loc["attr"])
        if v is None:
            raise KeyError("pin %s has no %s" % (loc["pin"], loc["attr"]))
        return float(v)
    tab = L.Table(table_group(cell, loc), lib)
    return tab.at(*_axes(tab, loc["at"]))


def set_value(lib, cell, loc, value):
    """Change one entry (a test case uses this to make a Liberty wrong on purpose)."""
    if "cell_attr" in loc:
        cell.set_attr(loc["cell_attr"], "%.10g" % value)
    elif "leakage" in loc:
        _leak_group(cell, loc["leakage"]).set_attr("value", "%.10g" % value)
    elif "attr" in loc:
        cell.group("pin", loc["pin"]).set_attr(loc["attr"], "%.10g" % value)
    else:
        tab = L.Table(table_group(cell, loc), lib)
        xs = _axes(tab, loc["at"])
        vals = [list(r) for r in tab.values] if len(tab.index) == 2 else list(tab.values)
        if len(xs) == 2:
            vals[tab._pos(0, xs[0])][tab._pos(1, xs[1])] = value
        else:
            vals[tab._pos(0, xs[0])] = value
        tab.set_values(vals)


def _leak_group(cell, state):
    found = [g for g in cell.groups("leakage_power")
             if g.attr("when") is not None and L.when_true(g.attr("when"), state)]
    if len(found) != 1:
        raise KeyError("%d leakage_power groups hold for state %s" % (len(found), state))
    return found[0]


def role(var):
    """What a table variable stands for: 'load', 'data' (the constrained pin's transition) or
    'tr' (the input or related pin's transition), whatever name the Liberty gives it."""
    v = _var(var)
    if "capacitance" in v:
        return "load"
    if v == "constrained_pin_transition":
        return "data"
    if "transition" in v:
        return "tr"
    raise KeyError("table variable %r is not a transition or a load" % v)


def table_index(lib, cell, loc):
    """{role: index list} of a located table (used to choose the points to simulate)."""
    tab = L.Table(table_group(cell, loc), lib)
    return {role(v): list(ix) for v, ix in zip(tab.var, tab.index)}


def at(lib, cell, loc, **vals):
    """The locator with "at" set from role values, under the Liberty's own variable names."""
    tab = L.Table(table_group(cell, loc), lib)
    return dict(loc, at={_var(v): vals[role(v)] for v in tab.var})
