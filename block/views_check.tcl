# The OGLE views the block is built from, read as the flow reads them: the LEF must give
# og_sdfso_4 with its site, each corner's Liberty must parse and hold og_sdfso_4. A missing,
# empty or unreadable view stops the build here, with its name, rather than deep in a tool.
# openroad -no_init -exit block/views_check.tcl   env: OG_LEF, OG_LIBDIR
source [file join [file dirname [info script]] setup.tcl]
set cell og_sdfso_4
set bad {}
proc view_ok {what file} {
    if {![file exists $file]} { return "$what $file is missing" }
    if {[file size $file] == 0} { return "$what $file is empty" }
    return ""
}
set lef [og::env OG_LEF]
set why [view_ok "OGLE LEF" $lef]
if {$why eq ""} {
    read_lef [og::tech_lef]
    read_lef [og::hd_path lef [og::r hd_lib].lef]
    # the LEF reader discards a file it cannot parse with an error naming it
    if {[catch {read_lef $lef} err]} {
        set why "OGLE LEF $lef does not parse: $err"
    } else {
        set m [[ord::get_db] findMaster $cell]
        if {$m eq "NULL"} {
            set why "OGLE LEF $lef has no macro $cell"
        } elseif {[$m getSite] eq "NULL"} {
            set why "OGLE LEF $lef: macro $cell has no site"
        }
    }
}
if {$why ne ""} { lappend bad $why }
foreach c [og::corner_names] {
    set lib [og::ogle_lib $c]
    set why [view_ok "OGLE Liberty" $lib]
    if {$why eq "" && [catch {read_liberty $lib} err]} { set why "OGLE Liberty $lib does not parse: $err" }
    if {$why eq "" && [llength [get_lib_cells -quiet */$cell]] == 0} { set why "OGLE Liberty $lib has no cell $cell" }
    if {$why ne ""} { lappend bad $why }
}
foreach b $bad { puts "views: FAIL $b" }
if {[llength $bad]} { exit 1 }
puts "views: pass $lef, [og::env OG_LIBDIR]/ogle__<corner>.lib"
