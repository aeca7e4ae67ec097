# figures, codes and values shared by the make targets and the adc post script

namespace eval measure {
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

# spice number with an optional scale suffix, such as 5.3u or 2e-6
proc measure::value {text} {
    variable scale
    set text [string trim [string tolower $text]]
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

# input current given on the command line: a positive current with its unit prefix or an exponent,
# because a bare number such as 5.3 is more likely a slip than 5.3 A
proc measure::input_current {text} {
    if {![regexp -nocase {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+(?:meg|[fpnumk])?|meg|[fpnumk])$} [string trim $text]]} {
        error "input current '$text' needs a number with a unit prefix, such as 5.3u"
    }
    set amps [value $text]
    if {$amps <= 0} { error "input current '$text' must be positive" }
    return $amps
}

# ideal code floor(256 Iin / Iref), clamped to the 8-bit range. The ratio is nudged by 1e-9 LSB
# before the floor, because 256 x 5e-6 / 1e-5 comes out just below 128 in binary
proc measure::ideal_code {iin iref} {
    if {$iref <= 0} { error "reference current must be positive, got $iref" }
    set code [expr {int(floor(256.0 * $iin / $iref + 1e-9))}]
    set clamped [expr {$code > 255 ? 255 : ($code < 0 ? 0 : $code)}]
    return [list $clamped [expr {$clamped != $code}]]
}

# whole text of a file that must be there, named by what it is in the error
proc measure::text {path what} {
    if {![file readable $path]} { error "no $what at $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# 'name = number' lines of a simulator log; any such line with a value that is no number fails
proc measure::figures {path} {
    set text [text $path log]

    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(.*)$} $line -> name raw rest]} { continue }
        if {[catch {value $raw} number]} { error "$path: figure $name has no number: '$raw'" }
        # ngspice's measure adds its window after the value
        if {![regexp {^(\s+(from|to|at|targ|trig)=\s*\S+)*\s*$} $rest]} { error "$path: figure $name has more than a number: '$raw$rest'" }
        dict set result $name $number
    }
    return $result
}

# one figure that must be there
proc measure::figure {figures name} {
    if {![dict exists $figures $name]} { error "figure $name is missing" }
    return [dict get $figures $name]
}

# code word from the bit voltages, most significant first; a bit not within 10 % of a rail is unknown
proc measure::decode {voltages vdd} {
    if {[llength $voltages] != 8} { error "expected 8 code bits, got [llength $voltages]" }
    set code 0
    foreach voltage $voltages {
        if {$voltage < 0.1 * $vdd} {
            set bit 0
        } elseif {$voltage > 0.9 * $vdd} {
            set bit 1
        } else {
            error "code bit at $voltage V is neither low nor high"
        }
        set code [expr {2 * $code + $bit}]
    }
    return $code
}

# largest magnitude in a list
proc measure::worst {values} {
    if {[llength $values] == 0} { error "no values to judge" }
    set worst [expr {abs([lindex $values 0])}]
    foreach value $values {
        if {abs($value) > $worst} { set worst [expr {abs($value)}] }
    }
    return $worst
}

# signed input-referred error in LSB from the residue after the last bit: with I9 = 2 I8 - b8 Iref,
# 256 Iin / Iref = code + I9 / Iref. In C8 the comparator takes 2 I8 less the mirror's current from
# CMP, so I9 is that net current, plus the mirror's current where the last bit is 0
proc measure::transfer {code net mirror iin iref} {
    if {$iref <= 0} { error "reference current must be positive, got $iref" }
    if {$code != int($code) || $code < 0 || $code > 255} { error "code $code is not an 8-bit code" }
    if {$mirror < 0.5 * $iref || $mirror > 1.5 * $iref} {
        error "mirror current [format %.4g $mirror] A in the last compare phase is not near the reference [format %.4g $iref] A"
    }
    set last [expr {int($code) % 2}]
    set residue [expr {$net + (1 - $last) * $mirror}]
    if {$residue < -$iref || $residue > 2 * $iref} {
        error "residue [format %.4g $residue] A lies outside -Iref to 2 Iref"
    }
    return [expr {$code + $residue / $iref - 256.0 * $iin / $iref}]
}
