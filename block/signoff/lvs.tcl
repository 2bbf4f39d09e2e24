# Block LVS in netgen: layout netlist (Magic) against the routed Verilog, whose cells resolve to
# SPICE subcircuits (kit hd library, OGLE schematics).
# netgen -batch source lvs.tcl   env: OG_LAYOUT OG_REF OG_LIBS (list) OG_TOP OG_REPORT
# netgen's exit status says nothing about the result: lvs_verdict.tcl reads the report.
set top $::env(OG_TOP)
set c1 [readnet spice $::env(OG_LAYOUT)]
set c2 [readnet verilog $::env(OG_REF)]
foreach lib $::env(OG_LIBS) { readnet spice $lib $c2 }
lvs "$c1 $top" "$c2 $top" [file join $::env(PDK_ROOT) $::env(PDK) libs.tech netgen sky130A_setup.tcl] \
    $::env(OG_REPORT)
quit
