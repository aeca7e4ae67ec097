package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model ramp.tcl]
source [file join $root scripts adc_post.tcl]
set cases [file join $root tests cases]
set work [file join $root build model_test]
file delete -force $work
file mkdir $work

# bench logs of a fit at tt: the known line, then copies with one figure changed
proc logs {{low model_doubling_low.log} {high model_doubling_high.log}} {
    global cases
    return [dict create doubling_0.5u [file join $cases $low] doubling_9.5u [file join $cases $high] \
        offset [file join $cases model_offset.log] iref_match [file join $cases model_iref.log]]
}

proc changed {case figure value} {
    global cases work
    set handle [open [file join $cases $case]]
    set text [read $handle]
    close $handle
    regsub -line "^$figure = .*$" $text "$figure = $value" text
    set name [file rootname $case]_$figure.log
    set handle [open [file join $work $name] w]
    puts -nonewline $handle $text
    close $handle
    return [file join $work $name]
}

proc fitted {name {low model_doubling_low.log} {high model_doubling_high.log}} {
    return [dict get [model::fit_logs tt 1.8 [logs $low $high]] $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# the known line: every copy stores I (1 + b) + a with a = 2 nA and b = -1e-3, no conductance, settled,
# so the bench reads 3 a + 2 b twice_a less the 1 GOhm column's loss of 2 V_N / 1 GOhm: 2.584 nA at
# 1 uA and -33.496 nA at 19 uA, with V_N 0.7078 and 0.7478 V on the line through the logs' bus_n_v
test fit-copy-offset {} -body { near [fitted copy_a_n] 2e-9 0.06e-9 } -result 1
test fit-copy-gain {} -body { near [fitted copy_b_n] -1e-3 0.02e-3 } -result 1
test fit-same-copy-for-pmos {} -body { expr {[fitted copy_a_p] == [fitted copy_a_n] && [fitted copy_b_p] == [fitted copy_b_n]} } -result 1
test fit-offset-sign {} -body { format %.3g [fitted offset] } -result 4.5e-09
test fit-trip-level {} -body { format %.4f [fitted cmp_v] } -result 0.6760
test fit-reference {} -body { format %.6g [fitted iref] } -result 1e-05
test fit-voltage-line {} -body { format "%.4f %.4g" [fitted bus_n_v] [fitted bus_n_slope] } -result {0.7056 4444}

# S/H3's conductance, both signs: the bench's C2 reading at 0.9 V holds g3 (V_S - 0.9), 6 nA at 1.2 V and
# 3.6 nA at 1.08 V for 20 nS, which a must give back (6.13 nA over three copies, with b's share)
test fit-g3-positive {} -body {
    set low [changed model_doubling_low.log g3_ns 20]
    set high [changed model_doubling_high.log g3_ns 20]
    set shift [expr {[fitted copy_a_n $low $high] - [fitted copy_a_n]}]
    list [near $shift -2.044e-9 0.1e-9] [format %.3g [fitted g_p $low $high]]
} -result {1 2e-08}
test fit-g3-negative {} -body {
    set low [changed model_doubling_low.log g3_ns -20]
    set high [changed model_doubling_high.log g3_ns -20]
    near [expr {[fitted copy_a_n $low $high] - [fitted copy_a_n]}] 2.044e-9 0.1e-9
} -result 1

# S/H1 and S/H2 together, g12 = 20 nS, each half of it over V_S - V_N: 9.84 nA at the low input, 6.64 nA high
test fit-g12-positive {} -body {
    set low [changed model_doubling_low.log g12_ns 20]
    set high [changed model_doubling_high.log g12_ns 20]
    set shift [expr {[fitted copy_a_n $low $high] - [fitted copy_a_n]}]
    list [near $shift -3.34e-9 0.1e-9] [format %.3g [fitted g_n $low $high]]
} -result {1 1e-08}
test fit-g12-negative {} -body {
    set low [changed model_doubling_low.log g12_ns -20]
    set high [changed model_doubling_high.log g12_ns -20]
    near [expr {[fitted copy_a_n $low $high] - [fitted copy_a_n]}] 3.34e-9 0.1e-9
} -result 1

# logs that must stop the fit, with the bench and corner named
test fit-missing-log {} -body { fitted copy_a_n absent.log } -returnCodes error -match glob -result {doubling_0.5u at tt: no log at*}
test fit-garbled-log {} -body { fitted copy_a_n model_doubling_low.log model_doubling_garbled.log } \
    -returnCodes error -match glob -result {doubling_9.5u at tt: *figure tau_p_ns has no number*}
test fit-missing-figure {} -body { fitted copy_a_n model_doubling_short.log } \
    -returnCodes error -result {doubling_0.5u at tt: figure g12_ns is missing}
test fit-ngspice-error {} -body { fitted copy_a_n model_doubling_error.log } \
    -returnCodes error -result {doubling_0.5u at tt: Error: no such vector crossing_p}
test fit-no-decay {} -body { fitted copy_a_n model_doubling_flat.log } \
    -returnCodes error -match glob -result {doubling_0.5u at tt: tau_p_ns -2.1 ns: the settling waveform does not decay*}
test fit-slow-decay {} -body { fitted copy_a_n [changed model_doubling_low.log tau_n_ns 40] } \
    -returnCodes error -match glob -result {doubling_0.5u at tt: tau_n_ns 40 ns*}
test fit-swapped-inputs {} -body { fitted copy_a_n model_doubling_high.log model_doubling_low.log } \
    -returnCodes error -match glob -result {doubling_0.5u at tt: twice_a * not within 1 uA of twice the input*}
test fit-level-rises {} -body { fitted copy_a_n model_doubling_low.log [changed model_doubling_high.log bus_s_v 1.25] } \
    -returnCodes error -result {doubling at tt: bus_s_v does not fall with S/H3's current}
test fit-replica-level-falls {} -body { fitted copy_a_n model_doubling_low.log [changed model_doubling_high.log bus_n_v 0.8] } \
    -returnCodes error -result {doubling at tt: bus_n_v does not rise with the current that the replica takes}
test fit-conductance-out-of-window {} -body { fitted copy_a_n [changed model_doubling_low.log g12_ns 2153] } \
    -returnCodes error -match glob -result {doubling_0.5u at tt: g12_ns 2153 nS is no hold-mode output conductance*}
test fit-magnitude-mismatch {} -body { fitted copy_a_n [changed model_doubling_low.log error_na 5] } \
    -returnCodes error -match glob -result {*error_na 5 is not the magnitude of signed_na 2.584*}

# the bench's sequence in the model's equations: ideal memories read the column's loss alone, 2 V_N / 1 GOhm
# with V_N 0.705 and 0.795 V. An S/H3 that keeps a tenth of its old current each phase reaches 17.1 uA
# of its first sum of 19 uA, and keeps a tenth of the step from there to 1 uA, 1.61 uA
set ideal_memories {copy_a_n 0 copy_b_n 0 copy_a_p 0 copy_b_p 0 g_n 0 g_p 0 tau_n 1e-9 tau_p 1e-9
    iref 1e-5 bus_n_v 0.7 bus_n_slope 1e4 bus_s_v 1.2 bus_s_slope -7e3}
test doubling-figure-ideal {} -body {
    list [format %.3g [model::doubling_figure $ideal_memories 0.5e-6 0.9]] [format %.3g [model::doubling_figure $ideal_memories 9.5e-6 0.9]]
} -result {-1.41e-09 -1.59e-09}
test doubling-figure-settling {} -body {
    set slow [dict replace $ideal_memories tau_p [expr {50e-9 / log(10)}] bus_n_slope 0]
    format %.4g [expr {[model::doubling_figure $slow 0.5e-6 0.9] + 1.4e-9}]
} -result 1.61e-06

# run deck: header, netlist and overrides, the body without its title, cell includes and end,
# the overrides again after the body's own .param lines
test deck-order {} -body {
    model::deck tests/cases/model_deck.sp "title" /h.spice /n.spice {iin 0.5u passes 1}
} -result {title
.include /h.spice
.include /n.spice
.param iin=0.5u passes=1
.param iin=5u passes=2
.option num_threads=1
vvdd VDD 0 {vdd}
.control
echo twice_a = 1e-6
.endc
.param iin=0.5u passes=1
.end
}
# the top cell is no library cell, so its include stays, from the project's tree
test deck-top-cell {} -body {
    set text [model::deck tests/cases/model_deck_top.sp "title" /h.spice /n.spice {}]
    list [string match "*.include [file join $model::root cells haicur.spice]\n*" $text] [string match *core.spice* $text]
} -result {1 0}
test deck-missing {} -body { model::deck tests/cases/absent.sp t /h /n {} } -returnCodes error -match glob -result {no bench deck at*}

# parameter file round trip
test params-round-trip {} -body {
    set path [file join $work round.params]
    model::write_params $path {copy_a_n -1.5e-9 iref 9.99e-6}
    model::read_params $path
} -result {copy_a_n -1.500000000e-09 iref 9.990000000e-06}
test params-garbled {} -body {
    set path [file join $work garbled.params]
    set handle [open $path w]
    puts $handle "copy_a_n 1.5x"
    close $handle
    model::read_params $path
} -returnCodes error -match glob -result {*not a parameter line*}

# the adc run's header for the fit, and its sample rate
test header-from-run {} -body { adc_header $cases/model_run.sp } -result {.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.option seed=1 reltol=1e-4
.temp -20
.param vdd=1.62
}
test header-no-temperature {} -body { adc_header $cases/model_run_no_temp.sp } -returnCodes error -match glob -result {*no header with .temp*}
test rate-last-definition {} -body { format %g [adc_rate $cases/model_run.sp] } -result 1e+06
test rate-missing {} -body { adc_rate $cases/model_run_no_rate.sp } -returnCodes error -match glob -result {*no fs parameter}

# linearity of hand-made ramps: hits a code, in code order, 8 a code from 0 to 255
proc ramp_codes {changes} {
    set codes {}
    for {set code 0} {$code < 256} {incr code} {
        set hits [expr {[dict exists $changes $code] ? [dict get $changes $code] : 8}]
        lappend codes {*}[lrepeat $hits $code]
    }
    return $codes
}

proc rounded {result} {
    dict map {name value} $result { format %.4g $value }
}

test linearity-ideal {} -body { rounded [model::linearity [ramp_codes {}]] } -result {dnl_lsb 0 inl_lsb 0 missing_codes 0}
test linearity-wide-first {} -body { rounded [model::linearity [ramp_codes {20 14 21 6 22 4}]] } -result {dnl_lsb 0.75 inl_lsb 0.75 missing_codes 0}
test linearity-wide-last {} -body { rounded [model::linearity [ramp_codes {20 4 21 6 22 14}]] } -result {dnl_lsb 0.75 inl_lsb 0.75 missing_codes 0}
test linearity-inl-rising {} -body { rounded [model::linearity [ramp_codes {20 12 21 12 22 4 23 4}]] } -result {dnl_lsb 0.5 inl_lsb 1 missing_codes 0}
test linearity-inl-falling {} -body { rounded [model::linearity [ramp_codes {20 4 21 4 22 12 23 12}]] } -result {dnl_lsb 0.5 inl_lsb 1 missing_codes 0}
test linearity-missing-code {} -body { rounded [model::linearity [ramp_codes {100 0 101 16}]] } -result {dnl_lsb 1 inl_lsb 1 missing_codes 1}
test linearity-top-missing {} -body { rounded [model::linearity [ramp_codes {250 0 251 0 252 0 253 0 254 0 255 0}]] } -result {dnl_lsb 0 inl_lsb 0 missing_codes 5}
test linearity-one-code {} -body { model::linearity [lrepeat 100 7] } -returnCodes error -match glob -result {*fewer than three codes*}
test linearity-garbled {} -body { model::linearity {0 1 2 x} } -returnCodes error -match glob -result {ramp code 'x'*}
# per-code lists: 14, 6 and 4 hits at codes 20 to 22 on an LSB of 8 hits, then the same widths reversed
proc listed {changes name codes} {
    set result [model::linearity [ramp_codes $changes] 1]
    lmap code $codes { format %.4g [lindex [dict get $result $name] $code] }
}
test linearity-lists-dnl {} -body { listed {20 14 21 6 22 4} code_dnl {19 20 21 22 23} } -result {0 0.75 -0.25 -0.5 0}
test linearity-lists-inl {} -body { listed {20 14 21 6 22 4} code_inl {20 21 22 23} } -result {0 0.75 0.5 0}
test linearity-lists-dnl-reversed {} -body { listed {20 4 21 6 22 14} code_dnl {20 21 22} } -result {-0.5 -0.25 0.75}
test linearity-lists-inl-reversed {} -body { listed {20 4 21 6 22 14} code_inl {21 22 23} } -result {-0.5 -0.75 0}
test linearity-lists-hits {} -body { listed {20 14 21 6 22 4} code_hits {0 20 21 22 255} } -result {8 14 6 4 8}
test linearity-lists-missing-code {} -body { listed {100 0 101 16} code_dnl {100 101} } -result {-1 1}
test linearity-lists-ends {} -body {
    set result [model::linearity [ramp_codes {}] 1]
    list [lindex [dict get $result code_dnl] 0] [lindex [dict get $result code_dnl] 255] \
        [lindex [dict get $result code_inl] 0] [format %.4g [lindex [dict get $result code_inl] 1]] \
        [llength [dict get $result code_dnl]] [llength [dict get $result code_inl]] [llength [dict get $result code_hits]]
} -result {{} {} {} 0 256 256 256}
test linearity-lists-same-worst {} -body {
    set codes [ramp_codes {20 12 21 12 22 4 23 4 90 11 140 5}]
    set plain [model::linearity $codes]
    set listed [model::linearity $codes 1]
    set dnl [tcl::mathfunc::max {*}[lmap value [dict get $listed code_dnl] { if {$value eq ""} continue; expr {abs($value)} }]]
    set inl [tcl::mathfunc::max {*}[lmap value [dict get $listed code_inl] { if {$value eq ""} continue; expr {abs($value)} }]]
    list [expr {[dict get $listed dnl_lsb] == [dict get $plain dnl_lsb] && [dict get $listed inl_lsb] == [dict get $plain inl_lsb]}] \
        [expr {[dict get $listed missing_codes] == [dict get $plain missing_codes]}] \
        [expr {$dnl == [dict get $plain dnl_lsb] && $inl == [dict get $plain inl_lsb]}]
} -result {1 1 1}
test linearity-file {} -body {
    set path [file join $work linearity.data]
    model::write_linearity $path [model::linearity [ramp_codes {20 14 21 6 22 4}] 1]
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 21] [lindex $lines 256]
} -result {257 {# code dnl_lsb inl_lsb hits} {0 - - 8} {20 0.750000 0.000000 14} {255 - 0.000000 8}}
test spread-known {} -body { model::spread {128 128 129 127 130 126 131 140} 5.02e-6 } -result {0.25 0.25 0.25 0.25}

# the model itself in Icarus
set vvp [model::build [file join $work icarus]]
set ideal {}

test model-ideal-codes {} -body {
    lmap result [model::convert $vvp $ideal {0.2e-6 4.98e-6 5.02e-6 9.8e-6}] { lindex $result 1 }
} -result {5 127 128 250}
test model-ideal-transfer {} -body {
    set worst 0
    foreach iin {0.2e-6 4.98e-6 5.02e-6 9.8e-6} {
        set worst [expr {max($worst, abs([dict get [model::conversion $vvp $ideal $iin 0] transfer]))}]
    }
    expr {$worst < 1e-6}
} -result 1
test model-fast-frame {} -body { dict get [model::conversion $vvp $ideal 5.02e-6 1] code } -result 128

# a comparator that decides at 2 Ij + 1 LSB >= Iref moves the mid-scale edge half a code down, so 127.8 LSB
# reads 128, and codes 127 and 128 read about 0.5 LSB narrow and wide
test model-offset-sign {} -body {
    dict get [model::conversion $vvp {offset 39.0625e-9} 4.9921875e-6 0] code
} -result 128
test model-offset-dnl {} -body {
    set result [model::linearity [model::ramp $vvp {offset 39.0625e-9} 16]]
    list [near [dict get $result dnl_lsb] 0.5 0.07] [dict get $result missing_codes]
} -result {1 0}

# a copy gain of 0.998 in every memory makes each cycle's gain 1.992, below 2, so the residue after a 1
# never reaches the top of the range and codes go missing
test model-gain-missing {} -body {
    set result [model::linearity [model::ramp $vvp {copy_b_n -2e-3 copy_b_p -2e-3} 8]]
    expr {[dict get $result missing_codes] > 0}
} -result 1

test model-noiseless-spread {} -body { model::noise $vvp $ideal 5.02e-6 0 50 1 } -result {1.0 0.0 0.0 0.0}
test model-noise-seeded {} -body {
    set first [model::noise $vvp $ideal 5.02e-6 40e-9 200 7]
    set again [model::noise $vvp $ideal 5.02e-6 40e-9 200 7]
    list [expr {$first eq $again}] [expr {[lindex $first 0] < 0.8}] [format %.3f [tcl::mathop::+ {*}$first]]
} -result {1 1 1.000}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
