# Gate: zero detailed-routing violations: the markers of the block's final routing
# report and of TritonRoute's checker run again on the routed database. A report is
# read strictly and must hold as many markers as the router counted (its log for the
# routing run, its marker list for the checker): an empty report is a clean one only
# when the router says so. Cases on the routed small design: a met1 wire one grid step
# (5 nm) closer than the minimum spacing to the VGND rail must fail; at the minimum
# spacing it must pass; the checker's report deleted, emptied or cut must stop the gate;
# the block's report or log deleted, emptied or garbled must stop this test's count.
source "$OG_ROOT/block/testlib.sh"
# drc_flow REPORT LOG: markers of a routing run's report, checked against the last count
# the router printed in its log (block/gates.tcl og::drc_markers)
drc_flow() {
    OG_REPORT=$1 OG_LOG=$2 tclsh <<'TCL'
namespace eval og {}
source [file join $::env(OG_ROOT) block gates.tcl]
set tool -1
if {[file exists $::env(OG_LOG)]} {
    set fh [open $::env(OG_LOG)]
    foreach {- n} [regexp -all -inline -line {Number of violations = (\d+)\.} [read $fh]] { set tool $n }
    close $fh
}
if {[catch {og::drc_markers $::env(OG_REPORT) $tool} n]} { puts "FAIL $n"; exit 1 }
puts "routing report: $n markers, router count $tool"
exit [expr {$n != 0}]
TCL
}
n=$(metric drt_violations)
out=$(drc_flow "$B/og_block.drc.rpt" "$B/flow.log"); rc=$?; echo "    $out"
[ "$n" = 0 ] && [ $rc -eq 0 ] && ok "block routing: $n violations, og_block.drc.rpt as counted" \
    || bad "block routing: metric '$n' violations, report: $out"
mkdir -p "$OG_RUN/flow"; cp "$B/og_block.drc.rpt" "$B/flow.log" "$OG_RUN/flow/"
input_cases drc_flow_report "$OG_RUN/flow/og_block.drc.rpt" drc_flow "$OG_RUN/flow/og_block.drc.rpt" "$OG_RUN/flow/flow.log"
input_cases drc_flow_log "$OG_RUN/flow/flow.log" drc_flow "$OG_RUN/flow/og_block.drc.rpt" "$OG_RUN/flow/flow.log"

expect pass "TritonRoute check of the routed block" check block "$B/og_block.odb" drc
mini routed || bad "mini flow"
[ "$(metric drt_violations "$OG_RUN/routed/mini.metrics")" = 0 ] && ok "mini routed clean" || bad "mini routing violations"
expect pass "mini routed as is" check as_is "$OG_RUN/routed/mini.odb" drc
expect_fail 'gate drc FAIL .*violations=[1-9]' "met1 wire at min spacing - 5 nm" check_case close "$OG_RUN/routed/mini.odb" drc "$C/drc_spacing.tcl" OG_CASE_DELTA=-5
expect pass "met1 wire at min spacing" check_case at_min "$OG_RUN/routed/mini.odb" drc "$C/drc_spacing.tcl" OG_CASE_DELTA=0
for how in deleted emptied cut; do
    expect_fail "$(sed -n 's/^# expect: *//p' "$C/drc_report_$how.tcl")" "checker's DRC report $how" \
        check_case report_$how "$OG_RUN/routed/mini.odb" drc "$C/drc_report_$how.tcl"
done
finish
