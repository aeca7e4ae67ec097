# code read from the adc bench's log, beside the ideal one
source [file join [file dirname [info script]] measure.tcl]

proc adc_post {log iin_text} {
    set figures [measure::figures $log]
    set vdd [measure::figure $figures vdd_v]
    set iref [measure::figure $figures iref_a]
    set bits {}
    foreach index {7 6 5 4 3 2 1 0} {
        lappend bits [measure::figure $figures code${index}_v]
    }
    if {[measure::figure $figures eoc_v] < 0.9 * $vdd} { error "no end of conversion seen" }

    set code [measure::decode $bits $vdd]
    set iin [measure::value $iin_text]
    lassign [measure::ideal_code $iin $iref] ideal clamped
    set net [expr {[measure::figure $figures net_na] * 1e-9}]
    set mirror [expr {[measure::figure $figures mirror_na] * 1e-9}]
    set transfer [measure::transfer $code $net $mirror $iin $iref]
    return [list iin_a $iin code $code ideal $ideal error_lsb [expr {abs($code - $ideal)}] \
        transfer_lsb [format %.3f $transfer] out_of_range $clamped]
}

if {[info exists argv0] && [file tail $argv0] eq "adc_post.tcl"} {
    if {[catch {
        set result [adc_post [file join $env(SIGNOFF_DIR) run.log] $env(SIGNOFF_IIN)]
    } message]} {
        puts stderr "adc_post: $message"
        exit 1
    }
    foreach name {iin_a code ideal error_lsb transfer_lsb} { puts "$name = [dict get $result $name]" }
}
