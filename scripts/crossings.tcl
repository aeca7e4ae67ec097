# make crossings: each block's shortest bench once at the corner crossings, outside CI
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tools.tcl]
cd $root

set known {ss_cold_low_rc ff_hot_low_vdd sf_low_vdd fs_low_vdd}
set check_only [expr {[lindex $argv 0] eq "--check"}]
if {$check_only} { set argv [lrange $argv 1 end] }
set corners $known
if {[llength $argv] > 0 && [lindex $argv 0] ne ""} {
    set corners [split [lindex $argv 0] ,]
    foreach corner $corners {
        if {$corner ni $known} {
            puts stderr "make crossings: unknown corner '$corner'; the crossings are [join $known {, }]"
            exit 2
        }
    }
}
if {$check_only} { exit 0 }
require_tools signoff ngspice iverilog vvp

# mismatch samples are left out, so each bench runs at its nominal sample
set benches {doubling rout nmem_loop pmem_loop offset tia_loop cmp_step iref_match switch_order}
set out build/crossings
set log build/crossings.log
file mkdir build
puts "crossings [join $corners ,]: [join $benches { }]; simulator output in $log"
set status [catch {
    exec signoff sim benches/crossings.toml {*}$benches --corner [join $corners ,] --samples 0 \
        --out $out -j 8 > $log 2>@1
}]

# rows as signoff judged them, failures too
set handle [open $log]
foreach line [split [read $handle] \n] {
    if {[string match "row *" $line]} { puts $line }
}
close $handle
puts "tables: $out/spec/table.md and values.csv"
exit $status
