# code read from the adc bench's log, beside the ideal one and the real-number model's
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] model ramp.tcl]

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

# the run's own header: run.sp from after its title to its .param vdd line, the part that signoff hands
# a command bench as SIGNOFF_HEADER. A post script's SIGNOFF_HEADER names a file that the run folder lacks
proc adc_header {run} {
    if {![file readable $run]} { error "no run deck at $run" }
    set handle [open $run]
    set lines [split [read $handle] \n]
    close $handle
    set header {}
    set temperature 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+cells\.spice\s*$} $line]} { break }
        lappend header $line
        if {[regexp -nocase {^\s*\.temp\s} $line]} { set temperature 1 }
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            if {!$temperature} { break }
            return "[join $header \n]\n"
        }
    }
    error "$run: no header with .temp and .param vdd before the cells"
}

# sample rate of the run: the last fs of run.sp's .param lines, because ngspice keeps the last definition
proc adc_rate {run} {
    if {![file readable $run]} { error "no run deck at $run" }
    set handle [open $run]
    set text [read $handle]
    close $handle
    set rate ""
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s} $line]} { continue }
        foreach {match value} [regexp -all -inline -nocase {\mfs\s*=\s*([^\s{}]+)} $line] { set rate $value }
    }
    if {$rate eq ""} { error "$run: no fs parameter" }
    return [measure::value $rate]
}

# the model fitted at the run's corner from the short benches alone, at the run's input, in the fast
# frame where the run's fs selects it as the deck does (above 750 kS/s)
proc adc_model {dir corner vdd netlist code iin} {
    set work [file join $dir model]
    file mkdir $work
    set run [file join $dir run.sp]
    set header [file join $work header.spice]
    set handle [open $header w]
    puts -nonewline $handle [adc_header $run]
    close $handle
    set fast [expr {[adc_rate $run] > 750e3}]

    set params [model::fit_corner [file join $work fit] $corner $vdd $header $netlist]
    model::write_params [file join $work model.params] $params
    set result [model::conversion [model::build $work] $params $iin $fast]
    return [dict create model_code [dict get $result code] \
        model_error_lsb [expr {abs([dict get $result code] - $code)}] \
        model_transfer_lsb [format %.3f [dict get $result transfer]]]
}

if {[info exists argv0] && [file tail $argv0] eq "adc_post.tcl"} {
    if {[catch {
        set result [adc_post [file join $env(SIGNOFF_DIR) run.log] $env(SIGNOFF_IIN)]
    } message]} {
        puts stderr "adc_post: $message"
        exit 1
    }
    foreach name {iin_a code ideal error_lsb transfer_lsb} { puts "$name = [dict get $result $name]" }

    # the fast frame is a stretch mode that no model row compares, so its runs spend no CPU on a fit
    if {[adc_rate [file join $env(SIGNOFF_DIR) run.sp]] > 750e3} {
        puts stderr "adc_post: model: not fitted in the fast frame, which no row compares with the model"
        exit 0
    }

    # a model that cannot be fitted leaves its figures out, so model_agree reads as not measured
    # while the transistor figures above still stand
    if {[catch {
        adc_model $env(SIGNOFF_DIR) $env(SIGNOFF_CORNER) $env(SIGNOFF_VDD) $env(SIGNOFF_NETLIST) \
            [dict get $result code] [dict get $result iin_a]
    } model]} {
        puts stderr "adc_post: model: $model"
        exit 0
    }
    foreach name {model_code model_error_lsb model_transfer_lsb} { puts "$name = [dict get $model $name]" }
}
