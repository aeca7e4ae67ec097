package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop.tcl]
set cases [file join $root tests cases]

# two-pole loop gain a0 / ((1 + jf/f1) (1 + jf/f2)), 100 points a decade from 0.1 Hz to 1 GHz
proc two_pole {a0 f1 f2 {sign 1}} {
    set table {}
    for {set k -100} {$k <= 900} {incr k} {
        set f [expr {10 ** ($k / 100.0)}]
        set a [expr {1 - ($f / $f1) * ($f / $f2)}]
        set b [expr {$f / $f1 + $f / $f2}]
        set scale [expr {$sign * $a0 / ($a * $a + $b * $b)}]
        lappend table [list $f [expr {$scale * $a}] [expr {-$scale * $b}]]
    }
    return $table
}

# point of magnitude and phase in degrees
proc polar {f magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180}]
    return [list $f [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

# a0 puts the crossing exactly at f2 = 1 MHz with f1 = 1 Hz, where the margin is 45 deg.
# twice a0 moves it to 1.54 MHz and 33 deg. the gain is read at the first point, 0.1 Hz.
set a0 [expr {sqrt(2) * sqrt(1 + 1e12)}]

test two-pole-margin {} -body {
    format %.1f [dict get [loop::margin [two_pole $a0 1 1e6]] pm_deg]
} -result 45.0
test two-pole-crossing {} -body {
    expr {abs([dict get [loop::margin [two_pole $a0 1 1e6]] cross_hz] / 1e6 - 1) < 0.002}
} -result 1
test two-pole-dc-gain {} -body {
    format %.2f [dict get [loop::margin [two_pole $a0 1 1e6]] dc_gain_db]
} -result 122.97
test two-pole-double-gain {} -body {
    format %.1f [dict get [loop::margin [two_pole [expr {2 * $a0}] 1 1e6]] pm_deg]
} -result 33.0
test two-pole-sign {} -body {
    loop::margin [two_pole $a0 1 1e6 -1]
} -returnCodes error -match glob -result {*positive feedback*}

# three crossings with margins 70, 55 and 40 deg, in both orders
set rising [list [polar 0.1 100 -10] [polar 1 10 -110] [polar 10 0.1 -110] [polar 100 10 -140] [polar 1000 0.1 -140]]
set falling [list [polar 0.1 100 -10] [polar 1 10 -140] [polar 10 0.1 -140] [polar 100 10 -110] [polar 1000 0.1 -110]]
test worst-last {} -body {
    set result [loop::margin $rising]
    format "%.2f %.1f" [dict get $result pm_deg] [dict get $result cross_hz]
} -result {40.00 316.2}
test worst-first {} -body {
    set result [loop::margin $falling]
    format "%.2f %.3f" [dict get $result pm_deg] [dict get $result cross_hz]
} -result {40.00 3.162}

# phase past -180 deg is unwrapped, not folded back to +170
test unwrapped {} -body {
    format %.1f [dict get [loop::margin [list [polar 1 10 -10] [polar 10 5 -150] [polar 100 2 170] [polar 1000 0.5 150]]] pm_deg]
} -result -20.0

# loops with no margin to give
test no-crossing {} -body { loop::margin [list [polar 1 10 0] [polar 10 5 -90]] } -returnCodes error -match glob -result {*never falls to 1*}
test below-unity {} -body { loop::margin [list [polar 1 0.5 0] [polar 10 0.1 -90]] } -returnCodes error -match glob -result {*not above 1*}
test one-point {} -body { loop::margin [list [polar 1 10 0]] } -returnCodes error -match glob -result {fewer than two*}
test falling-frequency {} -body { loop::margin [list [polar 10 10 0] [polar 1 0.1 -90]] } -returnCodes error -match glob -result {frequencies must rise*}

# tables written by ngspice
test table-good {} -body { llength [loop::read_table $cases/loop_good.data] } -result 3
test table-values {} -body { format %.4g [lindex [loop::read_table $cases/loop_good.data] 1 2] } -result -0.03262
test table-nan {} -body { loop::read_table $cases/loop_garbled.data } -returnCodes error -match glob -result {*'nan' is not a number}
test table-short-line {} -body { loop::read_table $cases/loop_short_line.data } -returnCodes error -match glob -result {*expected frequency*}
test table-missing {} -body { loop::read_table $cases/absent.data } -returnCodes error -match glob -result {no loop gain table*}

# cascode break in a cell netlist
set cells {.subckt mem_n BUS VSS
xm1 drain hold VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1
xm3 gate2 drain VSS VSS
+ sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 $ sized elsewhere
.ends
.subckt mem_p BUS VDD
xm3 gate2 drain VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5
.ends}
test open-nmos {} -body {
    lsearch -inline [split [loop::open_cascode $cells mem_n] \n] xm3*
} -result {xm3 gate2 sense VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 $ sized elsewhere}
test open-leaves-other-cell {} -body {
    lsearch -all -inline [split [loop::open_cascode $cells mem_p] \n] xm3*
} -result {{xm3 gate2 drain VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 $ sized elsewhere} {xm3 gate2 sense VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5}}
test open-missing-cell {} -body { loop::open_cascode $cells cmp } -returnCodes error -match glob -result {*found 0}
test open-wrong-gate {} -body {
    loop::open_cascode [string map {{xm3 gate2 drain VDD} {xm3 gate2 out VDD}} $cells] mem_p
} -returnCodes error -match glob -result {*gate is out, not drain}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
