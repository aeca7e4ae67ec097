package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts adc_post.tcl]
set cases [file join $root tests cases]

# values and input currents
test value-suffix {} -body { format %.4g [measure::value 5.3u] } -result 5.3e-06
test value-exponent {} -body { format %.4g [measure::value 2e-6] } -result 2e-06
test value-meg {} -body { format %.4g [measure::value 1meg] } -result 1e+06
test value-garbled {} -body { measure::value 5.3x } -returnCodes error -match glob -result {not a number*}
test value-empty {} -body { measure::value "" } -returnCodes error -match glob -result {not a number*}
test input-letters {} -body { measure::input_current abc } -returnCodes error -match glob -result {*unit prefix*}
test input-empty {} -body { measure::input_current "" } -returnCodes error -match glob -result {*unit prefix*}
test input-unitless {} -body { measure::input_current 5.3 } -returnCodes error -match glob -result {*unit prefix*}
test input-negative {} -body { measure::input_current -5u } -returnCodes error -match glob -result {*positive*}
test input-above-range {} -body { format %.4g [measure::input_current 12u] } -result 1.2e-05
test input-exponent {} -body { format %.4g [measure::input_current 5.3e-6] } -result 5.3e-06
test input-exponent-upper {} -body { format %.4g [measure::input_current 5.3E-6] } -result 5.3e-06
test input-exponent-negative {} -body { measure::input_current -5.3e-6 } -returnCodes error -match glob -result {*positive*}
test input-bare-exponent {} -body { measure::input_current e-6 } -returnCodes error -match glob -result {*unit prefix*}
test input-two-points {} -body { measure::input_current 5.3.1u } -returnCodes error -match glob -result {*unit prefix*}

# ideal code
test ideal-mid {} -body { measure::ideal_code 5.3e-6 1e-5 } -result {135 0}
test ideal-edge-below {} -body { measure::ideal_code 4.98e-6 1e-5 } -result {127 0}
test ideal-edge-above {} -body { measure::ideal_code 5.02e-6 1e-5 } -result {128 0}
test ideal-on-edge {} -body { measure::ideal_code 5e-6 1e-5 } -result {128 0}
test ideal-below-edge {} -body { measure::ideal_code 4.9999e-6 1e-5 } -result {127 0}
test ideal-swapped {} -body { measure::ideal_code 1e-5 5.3e-6 } -result {255 1}
test ideal-clamp {} -body { measure::ideal_code 1.2e-5 1e-5 } -result {255 1}
test ideal-bad-reference {} -body { measure::ideal_code 5e-6 0 } -returnCodes error -match glob -result {*positive*}

# code bits, most significant first
test decode-known {} -body { measure::decode {1.8 0 0 0 0 1.8 1.8 0} 1.8 } -result 134
test decode-reversed {} -body { measure::decode {0 1.8 1.8 0 0 0 0 1.8} 1.8 } -result 97
test decode-midlevel {} -body { measure::decode {1.8 0 0 0.9 0 1.8 1.8 0} 1.8 } -returnCodes error -match glob -result {*neither*}
test decode-short {} -body { measure::decode {1.8 0 0 0 0 1.8 1.8} 1.8 } -returnCodes error -match glob -result {expected 8*}

# worst of a list, both orders
test worst-forward {} -body { measure::worst {0.2 -1.5 0.7} } -result 1.5
test worst-backward {} -body { measure::worst {0.7 -1.5 0.2} } -result 1.5
test worst-rising {} -body { measure::worst {1 2} } -result 2
test worst-falling {} -body { measure::worst {2 1} } -result 2
test worst-empty {} -body { measure::worst {} } -returnCodes error -match glob -result {no values*}

# logs
test figures-good {} -body { dict get [measure::figures $cases/adc_good.log] power_uw } -result 231.5
test figures-garbled {} -body { measure::figures $cases/adc_garbled.log } -returnCodes error -match glob -result {*code5_v has no number*}
test figures-measure-window {} -body { format %.4g [dict get [measure::figures $cases/adc_good.log] supply_a] } -result -0.0001118
test figures-delay-window {} -body { format %.4g [dict get [measure::figures $cases/adc_good.log] s1_open] } -result 6.007e-10
test figures-trailing-text {} -body { measure::figures $cases/adc_trailing.log } -returnCodes error -match glob -result {*power_uw has more than a number*}
test figures-missing-file {} -body { measure::figures $cases/absent.log } -returnCodes error -match glob -result {no log*}
test post-good {} -body { lrange [adc_post $cases/adc_good.log 5.3u] 2 7 } -result {code 134 ideal 135 error_lsb 1}
test post-other-input {} -body { dict get [adc_post $cases/adc_good.log 2.6u] error_lsb } -result 68
test post-missing-bit {} -body { adc_post $cases/adc_missing_bit.log 5.3u } -returnCodes error -match glob -result {*code3_v is missing*}
test post-no-eoc {} -body { adc_post $cases/adc_no_eoc.log 5.3u } -returnCodes error -match glob -result {no end of conversion*}
test post-metastable {} -body { adc_post $cases/adc_metastable.log 5.3u } -returnCodes error -match glob -result {*neither*}

# transfer figure from the residue after the last bit
test transfer-last-one {} -body { format %.3f [measure::transfer 129 2e-6 1e-5 5.02e-6 1e-5] } -result 0.688
test transfer-last-zero {} -body { format %.3f [measure::transfer 128 -9.5e-6 9.99e-6 5.02e-6 1e-5] } -result -0.463
test transfer-negative-residue {} -body { format %.3f [measure::transfer 129 -0.3e-6 1e-5 5.02e-6 1e-5] } -result 0.458
test transfer-halved-reference {} -body { format %.3f [measure::transfer 129 2e-6 5e-6 2.51e-6 5e-6] } -result 0.888
test transfer-mirror-sign {} -body { measure::transfer 129 2e-6 -1e-5 5.02e-6 1e-5 } -returnCodes error -match glob -result {mirror current*}
test transfer-residue-range {} -body { measure::transfer 129 25e-6 1e-5 5.02e-6 1e-5 } -returnCodes error -match glob -result {residue*}
test transfer-code-range {} -body { measure::transfer 256 2e-6 1e-5 5.02e-6 1e-5 } -returnCodes error -match glob -result {*not an 8-bit code}
test post-transfer {} -body { dict get [adc_post $cases/adc_good.log 5.3u] transfer_lsb } -result -0.961
test post-no-residue {} -body { adc_post $cases/adc_no_residue.log 5.3u } -returnCodes error -match glob -result {figure net_na is missing}
test post-garbled-residue {} -body { adc_post $cases/adc_garbled_residue.log 5.3u } -returnCodes error -match glob -result {*net_na has no number*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
