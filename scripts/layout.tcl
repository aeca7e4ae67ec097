# make layout: draws the memory core with Magic, then signs it off (DRC, LVS, extraction, core_doubling)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tools.tcl]
cd $root
set build_only [expr {[lindex $argv 0] eq "--build-only"}]
require_tools magic netgen klayout signoff

if {![info exists env(PDK_ROOT)]} {
    puts stderr "make layout: PDK_ROOT is not set, so the sky130A PDK can't be found"
    exit 1
}
set pdk [file join $env(PDK_ROOT) sky130A]
set rcfile [file join $pdk libs.tech magic sky130A.magicrc]
if {![file isfile $rcfile]} {
    puts stderr "make layout: no sky130A PDK at $pdk ($rcfile is missing)"
    exit 1
}

# magic keeps going after a script error, so the log and the written cell are both checked
file mkdir build/layout
file delete build/layout/core.mag build/layout/core.gds
set log build/layout/magic.log
catch {exec magic -dnull -noconsole -rcfile $rcfile layout/core.tcl < /dev/null > $log 2>@1}
set handle [open $log]
set text [read $handle]
close $handle
if {[regexp -line {^Error.*$} $text problem] || ![file exists build/layout/core.gds]} {
    if {![info exists problem]} { set problem "build/layout/core.gds was not written" }
    puts stderr "make layout: layout/core.tcl failed: $problem (see $log)"
    exit 1
}
foreach line [split $text \n] {
    if {[string match "core:*" $line]} { puts $line }
}

if {$build_only} { exit 0 }

exit [catch {exec signoff run signoff/core.toml >@ stdout 2>@ stderr}]
