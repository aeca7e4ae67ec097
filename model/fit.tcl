# parameters of the real-number model, fitted from the short cell benches at one corner
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the converter's phase, column and reference source
    variable phase 50e-9
    variable column_r 200e6
    variable reference 10e-6
    variable reference_r 100e6

    # the doubling bench's own column source, and its two inputs. Its time step of 0.5 ns, against the
    # row's 0.1 ns, halves the run's CPU time and moves signed_na by 0.4 nA at tt
    variable doubling_column_r 1e9
    variable doubling_inputs {0.5u 9.5u}
    variable doubling_step 0.5n

    # the offset bench's search window about its first frame's reading, half its own: the nominal sample
    # trips within 7 nA of zero in place at tt, ss_cold and ff_hot, and seven frames resolve 0.5 nA
    variable offset_span 32n

    # 4 MOhm a memory, 25 times below the specification's least output resistance
    variable conductance_limit 250e-9

    variable doubling_figures {signed_na error_na first_sum_na twice_a bus_n_v bus_s_v cmp_v g3_ns g12_ns tau_n_ns tau_p_ns}
}

# run deck in the order of signoff's own run.sp: title, header, netlist, overrides, then the bench's body
# without its title, library cell includes and .end. ngspice keeps the last definition of a parameter, so the
# overrides are repeated after the body's own .param lines, as signoff does
proc model::deck {bench title header netlist overrides} {
    variable root
    set path [file join $root $bench]
    if {![file readable $path]} { error "no bench deck at $path" }
    set handle [open $path]
    set lines [lrange [split [read $handle] \n] 1 end]
    close $handle

    set params ""
    if {[dict size $overrides] > 0} {
        set params ".param[join [lmap {name value} $overrides { string cat " " $name = $value }] {}]\n"
    }
    set text "$title\n.include $header\n.include $netlist\n$params"
    foreach line $lines {
        # the top cell is no library cell, so it stays, from the project's own tree
        if {[regexp -nocase {^\s*\.include\s+"?cells/haicur\.spice"?\s*$} $line]} {
            append text ".include [file join $root cells haicur.spice]\n"
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?cells/} $line]} { continue }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} { break }
        append text $line\n
    }
    return "$text$params.end\n"
}

# one ngspice run in the work folder, checked at once so that a failed bench stops the fit before the next
proc model::simulate {work name bench corner header netlist overrides} {
    set text [deck $bench "model fit: $name at $corner" $header $netlist $overrides]
    set handle [open [file join $work $name.sp] w]
    puts -nonewline $handle $text
    close $handle

    set log [file join $work $name.log]
    file delete -force $log
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b $name.sp -o $name.log 2>@1} message]
    cd $here
    if {$status} { error "$name at $corner: ngspice failed: [string trim $message]" }
    read_log $name $corner $log
    return $log
}

# figures of a bench log; a log that is missing, or has an ngspice error in it, fails
proc model::read_log {name corner log} {
    if {![file readable $log]} { error "$name at $corner: no log at $log" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -nocase -line {^\s*error\y.*$|^.*(singular matrix|timestep too small|no convergence).*$} $text line]} {
        error "$name at $corner: [string trim $line]"
    }
    if {[catch {measure::figures $log} figures]} { error "$name at $corner: $figures" }
    return $figures
}

# one figure that must be there, named with its bench and corner when it is not
proc model::take {name corner figures figure} {
    if {[catch {measure::figure $figures $figure} value]} { error "$name at $corner: $value" }
    return $value
}

proc model::check {name corner condition message} {
    if {![uplevel 1 [list expr $condition]]} { error "$name at $corner: $message" }
}

# doubling log at one input: its figures in A, V, S and s
proc model::doubling_log {name corner figures iin vdd} {
    variable doubling_figures
    variable phase
    variable conductance_limit
    foreach figure $doubling_figures { set value($figure) [take $name $corner $figures $figure] }

    check $name $corner {abs(abs($value(signed_na)) - $value(error_na)) <= 1e-3 * max(1.0, $value(error_na))} \
        "error_na [format %g $value(error_na)] is not the magnitude of signed_na [format %g $value(signed_na)]"
    check $name $corner {abs($value(twice_a) - 2 * $iin) <= 1e-6} \
        "twice_a [format %.4g $value(twice_a)] A is not within 1 uA of twice the input [format %.4g $iin] A"
    foreach level {bus_n_v bus_s_v cmp_v} {
        check $name $corner {$value($level) > 0 && $value($level) < $vdd} "$level [format %g $value($level)] V lies outside the supply"
    }
    foreach tau {tau_n_ns tau_p_ns} {
        check $name $corner {$value($tau) > 0 && $value($tau) * 1e-9 < $phase / 2} \
            "$tau [format %g $value($tau)] ns: the settling waveform does not decay within the phase"
    }
    # a hold step that leaves a memory's output window reads far above any output conductance
    foreach {figure memories} {g3_ns 1 g12_ns 2} {
        check $name $corner {abs($value($figure)) / $memories <= $conductance_limit * 1e9} \
            "$figure [format %g $value($figure)] nS is no hold-mode output conductance of [expr {$memories == 1 ? "one memory" : "two memories"}]"
    }
    return [dict create iin $iin signed [expr {$value(signed_na) * 1e-9}] \
        twice $value(twice_a) bus_n $value(bus_n_v) bus_s $value(bus_s_v) cmp $value(cmp_v) \
        g_p [expr {$value(g3_ns) * 1e-9}] g_n [expr {$value(g12_ns) * 0.5e-9}] \
        tau_n [expr {$value(tau_n_ns) * 1e-9}] tau_p [expr {$value(tau_p_ns) * 1e-9}]]
}

# comparator at its nominal sample: the trip current into CMP, and CMP's level there
proc model::offset_log {name corner figures vdd} {
    set trip [expr {[take $name $corner $figures offset_na] * 1e-9}]
    set level [take $name $corner $figures vtrip]
    check $name $corner {abs($trip) < 40e-9} "offset_na [expr {$trip * 1e9}] lies outside any window of the bench"
    check $name $corner {$level > 0 && $level < $vdd} "vtrip $level V lies outside the supply"
    return [dict create trip $trip level $level]
}

# mirror at its nominal sample: its error into BUS at 0.75 V, and the IREF pin's voltage
proc model::iref_log {name corner figures vdd} {
    set error_pct [take $name $corner $figures error_bus075_pct]
    set pin [take $name $corner $figures vin_iref]
    check $name $corner {abs($error_pct) < 5} "error_bus075_pct $error_pct is no mirror error"
    check $name $corner {$pin > 0 && $pin < $vdd} "vin_iref $pin V lies outside the supply"
    return [dict create error [expr {$error_pct / 100.0}] pin $pin]
}

# the doubling bench's sequence in the model's own equations, every phase one period long: idle, I1 and
# I2 at the opposite extreme 10 uA - iin, S1, C1, I1 and I2 at iin while S/H3 holds, S/H3 on BUS, S2, C2.
# Returns S/H3's reading in C2 less twice the input, as the bench prints it
proc model::doubling_figure {params iin cmp} {
    variable phase
    variable doubling_column_r
    dict with params {}
    set keep_n [expr {exp(-$phase / $tau_n)}]
    set keep_p [expr {exp(-$phase / $tau_p)}]

    # I1 and I2: each nmos memory from its reset level to the opposite extreme
    set opposite [expr {10e-6 - $iin}]
    set column [expr {$opposite - ($bus_n_v + $bus_n_slope * $opposite) / $doubling_column_r}]
    set gate_n [expr {$column * (1 - $keep_n)}]
    set held_n [expr {$gate_n * (1 + $copy_b_n) + $copy_a_n}]
    set level_n [expr {$bus_n_v + $bus_n_slope * $gate_n}]

    # S1: S/H3 from its own bias to the first sum
    set sum [expr {2 * ($held_n + $g_n * ($bus_s_v + $bus_s_slope * 2 * $held_n - $level_n))}]
    set gate_p [expr {$sum * (1 - $keep_p)}]
    set held_p [expr {$gate_p * (1 + $copy_b_p) + $copy_a_p}]

    # I1 and I2 again: each nmos memory from the opposite extreme to the input
    set column [expr {$iin - ($bus_n_v + $bus_n_slope * $iin) / $doubling_column_r}]
    set gate_n [expr {$column + ($held_n - $column) * $keep_n}]
    set held_n [expr {$gate_n * (1 + $copy_b_n) + $copy_a_n}]
    set level_n [expr {$bus_n_v + $bus_n_slope * $gate_n}]

    # S2 and C2: S/H3 from its first sum to the second, read into CMP
    set sum [expr {2 * ($held_n + $g_n * ($bus_s_v + $bus_s_slope * 2 * $held_n - $level_n))}]
    set gate_p [expr {$sum + ($held_p - $sum) * $keep_p}]
    set held_p [expr {$gate_p * (1 + $copy_b_p) + $copy_a_p}]
    set level_p [expr {$bus_s_v + $bus_s_slope * $gate_p}]
    return [expr {$held_p + $g_p * ($level_p - $cmp) - 2 * $iin}]
}

# line through two points: value at zero and slope
proc model::line {x1 y1 x2 y2} {
    if {$x2 == $x1} { error "no line through two points at the same abscissa $x1" }
    set slope [expr {($y2 - $y1) / ($x2 - $x1)}]
    return [list [expr {$y1 - $slope * $x1}] $slope]
}

# every model parameter from the bench figures: the two doubling runs, the offset and the mirror.
# The doubling bench sees the three copies in series only, so one copy error a + b I is fitted and
# given to every memory; the two inputs fix a and b, after the model's own conductance and settling
proc model::fit {low high offset mirror corner} {
    variable column_r
    variable reference
    variable reference_r

    foreach figure {bus_n bus_s twice} {
        check doubling $corner {[dict get $low $figure] != [dict get $high $figure]} "$figure reads the same at both inputs"
    }
    check doubling $corner {[dict get $high twice] > [dict get $low twice]} "twice_a does not rise with the input"
    check doubling $corner {[dict get $high bus_n] < [dict get $low bus_n]} "bus_n_v does not rise with the current that the replica takes"
    check doubling $corner {[dict get $high bus_s] < [dict get $low bus_s]} "bus_s_v does not fall with S/H3's current"

    # bus_n_v is read while the column's park replica takes what S/H3 holds, the opposite extreme
    # twice over, and bus_s_v while S/H3 samples twice the input
    set opposite_low [expr {2 * ($reference - [dict get $low iin])}]
    set opposite_high [expr {2 * ($reference - [dict get $high iin])}]
    lassign [line $opposite_low [dict get $low bus_n] $opposite_high [dict get $high bus_n]] bus_n_v bus_n_slope
    lassign [line [dict get $low twice] [dict get $low bus_s] [dict get $high twice] [dict get $high bus_s]] bus_s_v bus_s_slope
    set params [dict create \
        copy_a_n 0.0 copy_b_n 0.0 copy_a_p 0.0 copy_b_p 0.0 \
        g_n [expr {([dict get $low g_n] + [dict get $high g_n]) / 2}] \
        g_p [expr {([dict get $low g_p] + [dict get $high g_p]) / 2}] \
        tau_n [expr {([dict get $low tau_n] + [dict get $high tau_n]) / 2}] \
        tau_p [expr {([dict get $low tau_p] + [dict get $high tau_p]) / 2}] \
        offset [expr {-[dict get $offset trip]}] \
        iref [expr {($reference - [dict get $mirror pin] / $reference_r) * (1 + [dict get $mirror error])}] \
        cmp_v [dict get $offset level] column_r $column_r \
        bus_n_v $bus_n_v bus_n_slope $bus_n_slope bus_s_v $bus_s_v bus_s_slope $bus_s_slope]

    # the figure is linear in a and b but for their small products, so a few newton steps settle it
    set inputs [list [dict get $low iin] [dict get $high iin]]
    set wanted [list [dict get $low signed] [dict get $high signed]]
    set cmps [list [dict get $low cmp] [dict get $high cmp]]
    set a 0.0
    set b 0.0
    for {set step 0} {$step < 4} {incr step} {
        set trial {}
        foreach {da db} {0 0 1e-9 0 0 1e-4} {
            set row {}
            foreach iin $inputs want $wanted cmp $cmps {
                set copy [dict replace $params copy_a_n [expr {$a + $da}] copy_a_p [expr {$a + $da}] \
                    copy_b_n [expr {$b + $db}] copy_b_p [expr {$b + $db}]]
                lappend row [expr {[doubling_figure $copy $iin $cmp] - $want}]
            }
            lappend trial $row
        }
        lassign $trial residual by_a by_b
        set j11 [expr {([lindex $by_a 0] - [lindex $residual 0]) / 1e-9}]
        set j21 [expr {([lindex $by_a 1] - [lindex $residual 1]) / 1e-9}]
        set j12 [expr {([lindex $by_b 0] - [lindex $residual 0]) / 1e-4}]
        set j22 [expr {([lindex $by_b 1] - [lindex $residual 1]) / 1e-4}]
        set determinant [expr {$j11 * $j22 - $j12 * $j21}]
        check doubling $corner {$determinant != 0} "the two inputs do not separate a from b"
        set a [expr {$a - ($j22 * [lindex $residual 0] - $j12 * [lindex $residual 1]) / $determinant}]
        set b [expr {$b - ($j11 * [lindex $residual 1] - $j21 * [lindex $residual 0]) / $determinant}]
    }
    return [dict replace $params copy_a_n $a copy_a_p $a copy_b_n $b copy_b_p $b]
}

# the fit from the four bench logs, named as fit_corner names them
proc model::fit_logs {corner vdd logs} {
    variable doubling_inputs
    set runs {}
    foreach iin $doubling_inputs {
        set name doubling_$iin
        lappend runs [doubling_log $name $corner [read_log $name $corner [dict get $logs $name]] [measure::value $iin] $vdd]
    }
    set offset [offset_log offset $corner [read_log offset $corner [dict get $logs offset]] $vdd]
    set mirror [iref_log iref_match $corner [read_log iref_match $corner [dict get $logs iref_match]] $vdd]
    return [fit {*}$runs $offset $mirror $corner]
}

# the short benches at one corner in the work folder, and the fit
proc model::fit_corner {work corner vdd header netlist} {
    variable doubling_inputs
    variable doubling_step
    variable offset_span
    foreach path [list $header $netlist] {
        if {![file readable $path]} { error "fit at $corner: no netlist or header at $path" }
    }
    if {[auto_execok ngspice] eq ""} { error "fit at $corner: ngspice is not on PATH" }
    file mkdir $work

    set logs [dict create]
    foreach iin $doubling_inputs {
        set name doubling_$iin
        dict set logs $name [simulate $work $name benches/doubling.sp $corner $header $netlist [list iin $iin passes 1 step $doubling_step hold_step 1]]
    }
    dict set logs offset [simulate $work offset benches/offset.sp $corner $header $netlist [list span $offset_span]]
    dict set logs iref_match [simulate $work iref_match benches/iref_match.sp $corner $header $netlist {}]
    return [fit_logs $corner $vdd $logs]
}

# parameter file: one name and value a line
proc model::write_params {path params} {
    set handle [open $path w]
    dict for {name value} $params { puts $handle "$name [format %.9e $value]" }
    close $handle
}

proc model::read_params {path} {
    if {![file readable $path]} { error "no model parameters at $path" }
    set handle [open $path]
    set params [dict create]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} { continue }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} { error "$path: not a parameter line: '$line'" }
        dict set params {*}$line
    }
    close $handle
    return $params
}
