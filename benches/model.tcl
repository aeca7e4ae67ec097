# the real-number model, fitted at the run's corner from the short cell benches, and its ramp
# usage: tclsh benches/model.tcl, from the project root under signoff

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model ramp.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

if {[catch {
    set params [model::fit_corner [file join $work fit] $corner $env(SIGNOFF_VDD) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    model::write_params [file join $work model.params] $params
    set vvp [model::build [file join $work model]]
    set linearity [model::linearity [model::ramp $vvp $params 16] 1]
    model::write_linearity [file join $work linearity.data] $linearity
} message]} { fail $message }

# ramp of 16 points a code, INL against the line through the end points
puts "dnl_lsb = [format %.4f [dict get $linearity dnl_lsb]]"
puts "inl_lsb = [format %.4f [dict get $linearity inl_lsb]]"
puts "missing_codes = [dict get $linearity missing_codes]"

# fitted parameters; every memory takes the same copy error
dict with params {}
puts "copy_a_na = [format %.4f [expr {$copy_a_n * 1e9}]]"
puts "copy_b_ppm = [format %.2f [expr {$copy_b_n * 1e6}]]"
puts "g_n_ns = [format %.3f [expr {$g_n * 1e9}]]"
puts "g_p_ns = [format %.3f [expr {$g_p * 1e9}]]"
puts "tau_n_ns = [format %.4f [expr {$tau_n * 1e9}]]"
puts "tau_p_ns = [format %.4f [expr {$tau_p * 1e9}]]"
puts "offset_na = [format %.3f [expr {$offset * 1e9}]]"
puts "iref_ua = [format %.5f [expr {$iref * 1e6}]]"
puts "cmp_v = [format %.4f $cmp_v]"
