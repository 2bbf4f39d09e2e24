#!/usr/bin/env bash
# The netlist damage scripts work on both netlist styles: on the hand schematic and on a
# made-up extraction-style netlist (tests/cases/cosim/rcx_style.spice) they change exactly
# the expected lines; on a netlist with no SO driver (no_so_driver.spice) the cut refuses.
set -u
R=$OG_ROOT; S=$R/checks/cosim; C=$R/tests/cases/cosim
fail=0
bad() { echo "FAIL: $*"; fail=1; }
# gate of device NAME in a netlist (continuation lines joined)
gate() { sed -e ':a' -e 'N' -e '$!ba' -e 's/\n+/ /g' "$1" | awk -v n="$2" '$1==n {print $3}'; }
header() { sed -e ':a' -e 'N' -e '$!ba' -e 's/\n+/ /g' "$1" | awk '$1==".subckt" {$1=$1; print}'; }

# the schematic's SO devices: those with a diffusion on SO, read here by the test itself so
# that it names no device of one schematic version
sch=$R/cells/og_sdfso_4/og_sdfso_4.spice
so_devs=$(sed -e ':a' -e 'N' -e '$!ba' -e 's/\n+/ /g' $sch | awk '$1 ~ /^[Xx]/ && $6 ~ /fet/ && ($2 == "SO" || $4 == "SO") {print $1}' | tr '\n' ' ')
[ -n "$so_devs" ] || bad "no device on SO in $sch"
for case in "$sch $so_devs" "$C/rcx_style.spice X12 X13"; do
    set -- $case
    f=$1; shift; cut="$*"
    echo "== $(basename $f)"
    tclsh $S/damage_swap_d_si.tcl $f swap.spice || bad "swap on $f"
    h=$(header swap.spice)
    echo "  $h"
    [ "$h" != "$(header $f)" ] || bad "swap changed nothing in $(basename $f)"
    back=$(echo "$h" | awk '{for (i = 3; i <= NF; i++) if ($i == "D") $i = "SI"; else if ($i == "SI") $i = "D"; print}')
    [ "$back" = "$(header $f)" ] || bad "not just D and SI swapped in $(basename $f): $h"
    tclsh $S/damage_cut_so.tcl $f cut.spice || bad "cut on $f"
    # every device: gate changed exactly for the SO inverter
    for d in $(sed -e ':a' -e 'N' -e '$!ba' -e 's/\n+/ /g' $f | awk '$1 ~ /^[Xx]/ && $6 ~ /fet/ {print $1}'); do
        g0=$(gate $f $d); g1=$(gate cut.spice $d)
        if [[ " $cut " == *" $d "* ]]; then
            [ "$g1" = og_cut_so ] || bad "$d gate $g1, want og_cut_so"
        else
            [ "$g1" = "$g0" ] || bad "$d gate moved from $g0 to $g1"
        fi
    done
    grep -q '^Vog_cut_so og_cut_so VGND 0' cut.spice || bad "no tie of og_cut_so"
    [ "$(grep -c og_cut_so cut.spice)" = $(( $# + 1 )) ] || bad "og_cut_so used $(grep -c og_cut_so cut.spice) times"
done
echo "== case: no_so_driver.spice (must refuse)"
if tclsh $S/damage_cut_so.tcl $C/no_so_driver.spice nodriver.spice; then bad "cut wrote a copy of a netlist with no SO driver"; fi
exit $fail
