# the real-number model in Icarus: conversions, the ramp's linearity and the spread of codes under noise
source [file join [file dirname [file normalize [info script]]] fit.tcl]

# compiled model in the work folder
proc model::build {work} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { error "$tool (Icarus Verilog) is not on PATH, so the model cannot run" }
    }
    file mkdir $work
    set output [file join $work haicur_model.vvp]
    set sources [list [file join $root model haicur_model.sv] [file join $root rtl haicur_seq.sv]]
    if {[catch {exec iverilog -g2012 -Wall -s haicur_model -o $output {*}$sources 2>@1} message]} {
        error "iverilog failed on the model: $message"
    }
    return $output
}

# one conversion for each input, continuous after reset and two idle periods, as {iin code residue};
# options: fast (0 or 1), sigma (held-current noise of S/H1, S/H2 and S/H3 in A), seed
proc model::convert {vvp params inputs {options {}}} {
    set fast [expr {[dict exists $options fast] ? [dict get $options fast] : 0}]
    set sigma [expr {[dict exists $options sigma] ? [dict get $options sigma] : {0 0 0}}]
    set seed [expr {[dict exists $options seed] ? [dict get $options seed] : 1}]
    if {[llength $inputs] == 0} { error "no inputs to convert" }

    set path [file join [file dirname $vvp] inputs.txt]
    set handle [open $path w]
    foreach iin $inputs { puts $handle [format %.9e $iin] }
    close $handle

    set arguments [list +inputs=$path +fast=$fast +seed=$seed]
    dict for {name value} $params { lappend arguments +$name=[format %.9e $value] }
    foreach memory {1 2 3} value $sigma { lappend arguments +sigma_$memory=[format %.9e $value] }
    if {[catch {exec vvp -n $vvp {*}$arguments 2>@1} output]} { error "vvp failed on the model: $output" }

    set results {}
    foreach line [split $output \n] {
        if {[regexp {^conversion (\d+) (\S+) (\d+) (\S+)$} $line -> index iin code residue]} {
            if {$index != [llength $results]} { error "model printed conversion $index out of order" }
            lappend results [list [expr {double($iin)}] $code [expr {double($residue)}]]
        } elseif {[string match error* $line]} {
            error "model: $line"
        }
    }
    if {[llength $results] != [llength $inputs]} {
        error "model gave [llength $results] of [llength $inputs] conversions: [lindex [split $output \n] end]"
    }
    return $results
}

# input-referred error from the residue after the last bit, against the bench's nominal reference
proc model::transfer {code residue iin} {
    variable reference
    return [expr {$code + $residue / $reference - 256.0 * $iin / $reference}]
}

# one conversion at one input; the fast frame converts twice and keeps the second,
# because the adc bench settles one frame before the one it reads there
proc model::conversion {vvp params iin fast} {
    set inputs [expr {$fast ? [list $iin $iin] : [list $iin]}]
    lassign [lindex [convert $vvp $params $inputs [dict create fast $fast]] end] iin code residue
    return [dict create code $code residue $residue transfer [transfer $code $residue $iin]]
}

# codes of a ramp over the whole range, points per code at their centres
proc model::ramp {vvp params {points 16}} {
    variable reference
    set count [expr {256 * $points}]
    set inputs {}
    for {set k 0} {$k < $count} {incr k} { lappend inputs [expr {($k + 0.5) / $count * $reference}] }
    return [lmap result [convert $vvp $params $inputs] { lindex $result 1 }]
}

# largest |DNL| over codes 1 to 254 and largest |INL| over the code edges, in LSB, against the line
# through the ramp's first and last code edges (end points), and the codes 1 to 254 never hit. The codes
# come from an even ramp in rising order; where the ramp never reaches code 0 or 255, its lowest and
# highest codes stand in as the ends, and the codes beyond them count as missing. With lists set, the
# result also holds code_hits, code_dnl and code_inl, 256 entries each, signed, and empty where the
# worst figure does not look (DNL outside codes 1 to 254 and the ends, INL beyond the end points)
proc model::linearity {codes {lists 0}} {
    for {set code 0} {$code < 256} {incr code} { set hits($code) 0 }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 255} { error "ramp code '$code' is not an 8-bit code" }
        incr hits($code)
    }

    set lowest 255
    set highest 0
    set missing 0
    set edge 0
    for {set code 0} {$code < 256} {incr code} {
        set edges($code) $edge
        incr edge $hits($code)
        if {$hits($code) > 0} {
            set lowest [expr {min($lowest, $code)}]
            set highest [expr {max($highest, $code)}]
        } elseif {$code >= 1 && $code <= 254} {
            incr missing
        }
    }
    if {$highest - $lowest < 2} { error "the ramp reads fewer than three codes" }
    set first [expr {$lowest + 1}]
    set lsb [expr {double($edges($highest) - $edges($first)) / ($highest - $first)}]

    set code_dnl [lrepeat 256 {}]
    set code_inl [lrepeat 256 {}]
    set dnl 0.0
    for {set code [expr {max(1, $first)}]} {$code <= min(254, $highest - 1)} {incr code} {
        lset code_dnl $code [expr {$hits($code) / $lsb - 1}]
        set dnl [expr {max($dnl, abs([lindex $code_dnl $code]))}]
    }
    set inl 0.0
    for {set code $first} {$code <= $highest} {incr code} {
        lset code_inl $code [expr {($edges($code) - $edges($first)) / $lsb - ($code - $first)}]
        set inl [expr {max($inl, abs([lindex $code_inl $code]))}]
    }
    set result [dict create dnl_lsb $dnl inl_lsb $inl missing_codes $missing]
    if {$lists} {
        set code_hits {}
        for {set code 0} {$code < 256} {incr code} { lappend code_hits $hits($code) }
        dict set result code_hits $code_hits
        dict set result code_dnl $code_dnl
        dict set result code_inl $code_inl
    }
    return $result
}

# one line a code: code, DNL and INL in LSB, hits; a dash where the worst figures do not look
proc model::write_linearity {path linearity} {
    set handle [open $path w]
    puts $handle "# code dnl_lsb inl_lsb hits"
    for {set code 0} {$code < 256} {incr code} {
        set line [list $code]
        foreach name {code_dnl code_inl} {
            set value [lindex [dict get $linearity $name] $code]
            if {$value eq ""} {
                lappend line -
            } else {
                lappend line [format %.6f $value]
            }
        }
        lappend line [lindex [dict get $linearity code_hits] $code]
        puts $handle [join $line " "]
    }
    close $handle
}

# fractions of conversions that read the ideal code, and one, two, and three or more codes from it
proc model::spread {codes iin} {
    variable reference
    lassign [measure::ideal_code $iin $reference] ideal
    set counts {0 0 0 0}
    foreach code $codes {
        set distance [expr {min(abs($code - $ideal), 3)}]
        lset counts $distance [expr {[lindex $counts $distance] + 1}]
    }
    return [lmap count $counts { expr {double($count) / [llength $codes]} }]
}

# conversions of one input under held-current noise, sigma in A on every memory, with a fixed seed
proc model::noise {vvp params iin sigma count seed {fast 0}} {
    set inputs [lrepeat $count $iin]
    set options [dict create fast $fast sigma [list $sigma $sigma $sigma] seed $seed]
    set codes [lmap result [convert $vvp $params $inputs $options] { lindex $result 1 }]
    return [spread $codes $iin]
}
