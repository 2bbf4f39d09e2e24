# Stops with a 'nokit' message unless PDK_ROOT/PDK name the kit of the rule table.
source [file join [file dirname [info script]] rules.tcl]
puts [og::kit]
