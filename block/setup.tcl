# Common setup of the block flow for OpenROAD and OpenSTA: where the views are and
# how they are loaded. Inputs come from the environment so that the tests can run
# the same flow on their cases:
#   OG_LEF     OGLE LEF (site + og_sdfso_4)       OG_LIBDIR  folder of ogle__<corner>.lib
#   OG_NETLIST netlist to place and route          OG_TOP     its top module (og_block)
#   OG_SDC     constraints (default block/og_block.sdc, the block's spec)
#   OG_OUT     output folder
source [file join [file dirname [info script]] .. common rules.tcl]
namespace eval og {
    variable kit [og::kit]
    variable blockdir [file normalize [file dirname [info script]]]
    variable hd [og::r hd_lib]
}

proc og::env {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default eq ""} { error "environment variable $name is not set" }
    return $default
}

proc og::hd_path {args} { variable kit; variable hd; file join $kit libs.ref $hd {*}$args }
proc og::tech_lef {} { variable hd; og::hd_path techlef ${hd}__nom.tlef }
proc og::hd_lib {corner} { og::hd_path lib [dict get [og::corner $corner] hd_liberty] }
proc og::ogle_lib {corner} { file join [og::env OG_LIBDIR] ogle__$corner.lib }
proc og::sdc {} { variable blockdir; og::env OG_SDC [file join $blockdir og_block.sdc] }

proc og::read_lefs {} {
    read_lef [og::tech_lef]
    read_lef [og::hd_path lef [og::r hd_lib].lef]
    read_lef [og::env OG_LEF]
}

# Every corner of corners.rules, each with its hd and OGLE Liberty.
proc og::read_libs {} {
    define_corners {*}[og::corner_names]
    foreach c [og::corner_names] {
        read_liberty -corner $c [og::hd_lib $c]
        read_liberty -corner $c [og::ogle_lib $c]
    }
}
