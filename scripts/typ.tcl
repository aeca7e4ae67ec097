# make typ: the whole converter at tt, on the eight locked inputs or on one given as IIN
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts tools.tcl]
cd $root

set inputs {0.2u 1.3u 2.9u 4.98u 5.02u 6.7u 8.1u 9.8u}
set check_only [expr {[lindex $argv 0] eq "--check"}]
if {$check_only} { set argv [lrange $argv 1 end] }
if {[lindex $argv 0] eq "--iin"} {
    set given [lindex $argv 1]
    if {[catch {measure::input_current $given} message]} {
        puts stderr "make typ: $message"
        exit 2
    }
    set inputs [list $given]
}
if {$check_only} { exit 0 }
require_tools signoff ngspice iverilog vvp

set out build/typ
set cores [expr {min([llength $inputs], 8)}]
file mkdir build
set log build/typ.log

# signoff sim's own row verdicts judge rows at parameters this target does not set, so they stay in the log
puts "converting [llength $inputs] input(s) at tt on $cores core(s); simulator output in $log"
catch {
    exec signoff sim signoff/haicur.toml adc --corner tt --at iin=[join $inputs ,] --at fs=500e3 \
        --samples 0 --out $out -j $cores > $log 2>@1
}

set rows {}
foreach post [glob -nocomplain [file join $out spec adc * post.log]] {
    if {[catch {measure::figures $post} figures]} { continue }
    if {![dict exists $figures iin_a] || ![dict exists $figures code]} { continue }
    if {![dict exists $figures transfer_lsb]} { continue }
    lappend rows [list [dict get $figures iin_a] [dict get $figures code] [dict get $figures ideal] \
        [dict get $figures error_lsb] [dict get $figures transfer_lsb]]
}

puts ""
puts [format "%10s %6s %6s %10s %14s" "Iin (uA)" code ideal "error LSB" "transfer LSB"]
set errors {}
foreach row [lsort -real -index 0 $rows] {
    lassign $row iin code ideal error transfer
    set note [expr {256.0 * $iin / 1e-5 >= 256 ? "  input above full scale, ideal clamped" : ""}]
    puts [format "%10.3f %6d %6d %10g %+14.2f%s" [expr {$iin * 1e6}] [expr {int($code)}] [expr {int($ideal)}] $error $transfer $note]
    lappend errors $error
}
if {[llength $rows] != [llength $inputs]} {
    puts stderr "make typ: [expr {[llength $inputs] - [llength $rows]}] of [llength $inputs] conversions gave no code; see $log and $out"
    exit 1
}
puts "worst code error: [measure::worst $errors] LSB (tt, 500 kS/s)"
exit 0
