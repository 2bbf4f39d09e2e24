# Yosys (yosys -c): maps the block's logic to sky130_fd_sc_hd cells with ABC; the
# og_sdfso_4 instances stay as cells of the OGLE Liberty (read as a blackbox).
# Env: OG_LIBDIR (OGLE Liberty folder), OG_BLOCK (build folder, holds og_block_top.v).
yosys -import
source [file join [file dirname [info script]] .. common rules.tcl]
set kit [og::kit]
set corner [lindex [og::corner_names] 0]
set hd [og::r hd_lib]
set hdlib [file join $kit libs.ref $hd lib [dict get [og::corner $corner] hd_liberty]]
set oglib [file join $::env(OG_LIBDIR) ogle__$corner.lib]
set out $::env(OG_BLOCK)

# cells the kit's OpenLane setup keeps out of synthesis (clock, delay, fill, low-power, ...)
set dont_use {}
foreach f {no_synth.cells drc_exclude.cells} {
    set fh [open [file join $kit libs.tech openlane $hd $f]]
    foreach c [split [read $fh] \n] { if {[string trim $c] ne ""} { lappend dont_use -dont_use [string trim $c] } }
    close $fh
}

read_liberty -lib $oglib
read_liberty -lib $hdlib
read_verilog -sv [file join [file dirname [info script]] og_block_logic.v] [file join $out og_block_top.v]
hierarchy -check -top og_block
synth -top og_block -flatten
opt_clean -purge
abc -liberty $hdlib {*}$dont_use
opt_clean -purge
# no constant drivers: a tie cell would leave one of its pins unconnected
hilomap -singleton -hicell ${hd}__conb_1 HI -locell ${hd}__conb_1 LO
select -assert-none t:${hd}__conb_1
setundef -undriven -zero
opt_clean -purge
check -assert -noinit
tee -o [file join $out synth_stat.txt] stat -liberty $hdlib -liberty $oglib
write_verilog -noattr -noexpr -nohex -nodec [file join $out og_block.synth.v]
# OpenROAD reads plain cell netlists best: no assign statements
set fh [open [file join $out og_block.synth.v]]
set nl [read $fh]; close $fh
if {[regexp {\massign\M} $nl]} { error "og_block.synth.v has assign statements" }
