#!/usr/bin/env bash
# One pin order for a cell across its views: the .subckt line of each SPICE netlist (the
# schematic, and Magic's LVS, CDL and R+C netlists), the PIN order of its MACRO in each LEF,
# the port list of its Verilog model (power pins included, `ifdef lines dropped) and the
# pg_pin and pin groups of the cell in a Liberty file must all equal the schematic's.
# Usage: pin_order.sh CELL SCHEMATIC [FILE...]   (kind by extension: .spice .cdl .lef .v .lib)
# Exit 0 all agree, 1 an order or set differs, 2 a file is missing or holds no pin list.
set -u
cell=$1 sch=$2; shift 2
join_cont() { sed -e ':a' -e 'N' -e '$!ba' -e 's/\n+/ /g' "$1"; }
order() {  # order FILE -> the pin names, one line, space separated
    case "$1" in
    *.spice|*.cdl) join_cont "$1" | awk -v c="$cell" 'tolower($1) == ".subckt" && $2 == c {$1 = $2 = ""; $0 = $0; $1 = $1; print; exit}' ;;
    *.lef) awk -v c="$cell" '$1 == "MACRO" && $2 == c {m = 1; next} m && $1 == "END" && $2 == c {exit}
                             m && $1 == "PIN" {printf "%s%s", s, $2; s = " "} END {if (s) print ""}' "$1" ;;
    *.v) awk -v c="$cell" '$1 == "module" && $2 == c {m = 1; sub(/^.*\(/, ""); } m {
                               if ($0 ~ /^`/) next
                               line = $0; done = sub(/\).*$/, "", line); gsub(/[,;]/, " ", line)
                               n = split(line, w, " "); for (i = 1; i <= n; i++) {printf "%s%s", s, w[i]; s = " "}
                               if (done) {print ""; exit} }' "$1" ;;
    *.lib) awk -v c="$cell" '
        # pins and pg_pins that are direct children of the cell group (not of ff or test_cell)
        in_cell && depth == cd + 1 && $0 ~ /^[ \t]*(pg_)?pin[ \t]*\(/ {
            n = $0; sub(/^[^(]*\([ \t]*"?/, "", n); sub(/"?[ \t]*\).*$/, "", n); printf "%s%s", s, n; s = " " }
        !in_cell && $0 ~ /^[ \t]*cell[ \t]*\(/ && $0 ~ ("\"" c "\"") { in_cell = 1; cd = depth }
        { depth += gsub(/\{/, "{") - gsub(/\}/, "}") }
        in_cell && depth <= cd && $0 ~ /\}/ { exit }
        END { if (s) print "" }' "$1" ;;
    *) echo "unknown kind: $1" >&2; return 2 ;;
    esac
}
for f in "$sch" "$@"; do [ -s "$f" ] || { echo "missing or empty: $f"; exit 2; }; done
want=$(order "$sch")
[ -n "$want" ] || { echo "no .subckt line for $cell in $sch"; exit 2; }
echo "schematic order: $want"
fail=0
for f in "$@"; do
    got=$(order "$f") || exit 2
    [ -n "$got" ] || { echo "no pin list for $cell in $f"; exit 2; }
    if [ "$got" = "$want" ]; then echo "same   $f: $got"; else echo "DIFFER $f: $got"; fail=1; fi
done
exit $fail
