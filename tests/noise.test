package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts noise.tcl]
set cases [file join $root tests cases]

proc listings {{sample1 noise_sample1.noise}} {
    global cases
    return [dict create input $cases/noise_input.noise sample3 $cases/noise_sample3.noise sample1 $cases/$sample1]
}

# weights over eight cycles: 2/4, the sum of 4^-j for j = 1 to 8, and twice that sum from j = 2
test weights {} -body {
    lmap {case weight} [noise::weights] { format "%s %.6f" $case $weight }
} -result {{input 0.500000} {sample3 0.333328} {sample1 0.166656}}

# 0.5 * 20^2 + 0.333328 * 60^2 + 0.166656 * 40^2, and with the last two swapped
test input-referred {} -body { format %.3f [noise::input_referred {input 20 sample3 60 sample1 40}] } -result 40.824
test input-referred-swapped {} -body { format %.3f [noise::input_referred {input 20 sample3 40 sample1 60}] } -result 36.514
test input-referred-equal {} -body { format %.5f [noise::input_referred {input 1 sample3 1 sample1 1}] } -result 0.99999
test input-referred-missing {} -body { noise::input_referred {input 20 sample3 60} } -returnCodes error -match glob -result {term sample1 is missing}
test input-referred-negative {} -body { noise::input_referred {input 20 sample3 -60 sample1 40} } -returnCodes error -match glob -result {*not a magnitude*}

# listings that ngspice's print all writes from the integrated noise plot
test listing-good {} -body {
    set listing [noise::contributions $cases/noise_input.noise]
    list [format %.3g [dict get $listing total]] [dict size [dict get $listing devices]]
} -result {0.0002 2}
test listing-resistor {} -body {
    format %.3g [dict get [noise::contributions $cases/noise_sample1.noise] devices r.xiref.xrc.rbody]
} -result 0.00012
test listing-missing {} -body { noise::contributions $cases/absent.noise } -returnCodes error -match glob -result {no noise listing*}
test listing-garbled {} -body { noise::contributions $cases/noise_garbled.noise } -returnCodes error -match glob -result {*no magnitude: 'nan'}
test listing-unbalanced {} -body { noise::contributions $cases/noise_unbalanced.noise } -returnCodes error -match glob -result {*devices add up to*}
test listing-no-total {} -body { noise::contributions $cases/noise_no_total.noise } -returnCodes error -match glob -result {*no onoise_total}

# device names
test label-memory {} -body { noise::label m.xcore.xsh2.xm1.msky130_fd_pr__nfet_01v8 } -result {{S/H1, S/H2} xm1}
test label-pmos {} -body { noise::label m.xcore.xsh3.xjb.msky130_fd_pr__nfet_01v8 } -result {S/H3 xjb}
test label-mirror {} -body { noise::label r.xiref.xrc.rbody } -result {mirror xrc.rbody}
test label-bench {} -body { noise::label rcolumn } -result {bench rcolumn}

# one corner: 20, 60 and 40 nA from 200, 300 and 400 uV at 100, 200 and 100 uS
test corner-input {} -body {
    format %.3f [dict get [noise::corner $cases/noise_good.log [listings]] input_na]
} -result 40.824
test corner-terms {} -body {
    lmap {case term} [dict get [noise::corner $cases/noise_good.log [listings]] terms] { format "%s %.1f" $case $term }
} -result {{input 20.0} {sample3 60.0} {sample1 40.0}}

# S/H1, S/H2 xm1: 0.5 * 16^2 + 0.333328 * 2 * 30^2 + 0.166656 * 20^2 of 1666.6 nA^2; S/H3 xjb listed last in its files
test corner-shares {} -body {
    lmap entry [lrange [dict get [noise::corner $cases/noise_good.log [listings]] shares] 0 2] {
        format "%s %s %.4f" {*}$entry
    }
} -result {{S/H1, S/H2 xm1 0.4768} {S/H3 xjb 0.2584} {S/H3 xm1 0.1800}}
test corner-largest {} -body {
    lmap {case entry} [dict get [noise::corner $cases/noise_good.log [listings]] largest] {
        format "%s %s %s %.2f" $case {*}$entry
    }
} -result {{input S/H1, S/H2 xm1 0.64} {sample3 S/H1, S/H2 xm1 0.50} {sample1 S/H3 xjb 0.49}}
test corner-low {} -body {
    format %.4f [dict get [noise::corner $cases/noise_good.log [listings]] low_share]
} -result 0.0172

# logs and listings that must not give a figure
test corner-aborted {} -body { noise::corner $cases/noise_aborted.log [listings] } -returnCodes error -match glob -result {figure sample1_hold_uv is missing}
test corner-missing {} -body { noise::corner $cases/noise_missing.log [listings] } -returnCodes error -match glob -result {figure held3_gm_us is missing}
test corner-garbled {} -body { noise::corner $cases/noise_garbled.log [listings] } -returnCodes error -match glob -result {*sample3_hold_uv has no number*}
test corner-no-log {} -body { noise::corner $cases/absent.log [listings] } -returnCodes error -match glob -result {no log at*}
test corner-levels {} -body { noise::corner $cases/noise_levels.log [listings] } -returnCodes error -match glob -result {memory currents differ for S/H1 in Aj*}
test corner-listing-garbled {} -body {
    noise::corner $cases/noise_good.log [listings noise_garbled.noise]
} -returnCodes error -match glob -result {*no magnitude*}
test corner-listing-other-run {} -body {
    noise::corner $cases/noise_good.log [dict create input $cases/noise_input.noise sample3 $cases/noise_sample1.noise sample1 $cases/noise_sample1.noise]
} -returnCodes error -match glob -result {*differs from sample3_hold_uv*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
