# netgen setup of the cell LVS (checks/lvs.sh): the kit's own sky130A setup, then parallel
# merging of the two MOSFET models turned off, so that netgen compares each finger as drawn.
# With merging on it compares only the sum of a parallel group, and one of the four Q
# fingers may be off by four times the tolerance unseen. The schematic lists every finger
# as drawn (lvs.sh also compares the device counts), so turning merging off rejects nothing
# that matches finger by finger.
set kit [file join $::env(PDK_ROOT) $::env(PDK) libs.tech netgen sky130A_setup.tcl]
if {![file exists $kit]} { error "nokit: no netgen setup at $kit" }
source $kit
foreach dev {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} {
    foreach c {-circuit1 -circuit2} { property "$c $dev" parallel disable }
}
