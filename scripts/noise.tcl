# make noise: held-current noise on the chain of memories, an estimate from .noise on the schematic core
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# the deck's three cases, each a memory sampling at the top current from what really drives it:
#   input    S/H1 samples 10 uA from the column in I1, as S/H2 does in I2
#   sample3  S/H3 samples 20 uA from S/H1 and S/H2 held, in Sj
#   sample1  S/H1 samples S/H3's 20 uA less the mirror's 10 uA, in Aj with bj = 1, as S/H2 does in Bj
# a term is the hold-node noise times the gm of that memory's transistor once held.
#
# S/H3 holds 2 Ij + ej in Sj, where e1 = n(I1) + n(I2) + n(S1) and ej = 2 ej-1 + n(Aj-1) + n(Bj-1) + n(Sj).
# the code with its last residue stands for Iin + e8 / 2^8, so the input variance is
#   (2 input^2 + sample3^2) / 4 + (2 sample1^2 + sample3^2) (4^-2 + ... + 4^-8)
#   = 0.5 input^2 + 0.3333 sample3^2 + 0.1667 sample1^2
namespace eval noise {
    variable cycles 8
    variable lsb_na [expr {1e4 / 256}]
    variable cases {input sample3 sample1}
    variable titles {
        input "S/H1 samples the column (I1, I2)"
        sample3 "S/H3 samples S/H1 + S/H2 (Sj)"
        sample1 "S/H1 samples S/H3 - Iref (Aj, Bj)"
    }
    # held memory whose gm turns each case's hold node into current
    variable held_gm {input held1_gm_us sample3 held3_gm_us sample1 held1_gm_us}
}

# weight of each case's variance in the input-referred variance
proc noise::weights {} {
    variable cycles
    set later 0.0
    for {set j 2} {$j <= $cycles} {incr j} { set later [expr {$later + pow(4, -$j)}] }
    return [dict create input [expr {2 * 0.25}] sample3 [expr {0.25 + $later}] sample1 [expr {2 * $later}]]
}

# input-referred rms from the three terms, in the terms' unit
proc noise::input_referred {terms} {
    set variance 0.0
    dict for {case weight} [weights] {
        if {![dict exists $terms $case]} { error "term $case is missing" }
        set term [dict get $terms $case]
        if {![string is double -strict $term] || !($term >= 0)} { error "term $case is not a magnitude: '$term'" }
        set variance [expr {$variance + $weight * $term * $term}]
    }
    return [expr {sqrt($variance)}]
}

# per-device rms of a file that 'print all' wrote from ngspice's integrated noise plot. a device's own
# line is the one whose name, with a component after a dot or underscore, also appears
proc noise::contributions {path} {
    set text [measure::text $path "noise listing"]

    set values [dict create]
    foreach line [split $text \n] {
        if {![string match onoise_total* $line]} { continue }
        if {![regexp {^(onoise_total\S*)\s*=\s*(\S+)\s*$} $line -> name raw]} { error "$path: unread line '$line'" }
        if {![regexp {^[+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $raw]} { error "$path: $name has no magnitude: '$raw'" }
        dict set values $name [expr {double($raw)}]
    }
    if {![dict exists $values onoise_total]} { error "$path: no onoise_total" }
    set total [dict get $values onoise_total]
    if {$total <= 0} { error "$path: onoise_total is zero" }

    set parents [dict create]
    foreach name [dict keys $values] {
        if {[regexp {^(onoise_total[._].+)[._][^._]+$} $name -> parent] && [dict exists $values $parent]} {
            dict set parents $parent 1
        }
    }
    set devices [dict create]
    set sum 0.0
    foreach name [dict keys $parents] {
        set value [dict get $values $name]
        dict set devices [string range $name 13 end] $value
        set sum [expr {$sum + $value * $value}]
    }
    if {[dict size $devices] == 0} { error "$path: no device contributions" }
    if {abs(sqrt($sum) / $total - 1) > 0.01} {
        error "$path: devices add up to [format %.4g [expr {sqrt($sum)}]] V rms against onoise_total [format %.4g $total] V"
    }
    return [dict create total $total devices $devices]
}

# block and device of a flattened ngspice name; S/H1 and S/H2 share one entry, because their roles mirror
proc noise::label {name} {
    regsub {^[a-z]\.} $name "" path
    regsub {\.msky130_fd_pr__[a-z0-9_]+$} $path "" path
    set parts [split $path .]
    if {[llength $parts] == 1} { return [list bench $path] }
    set first [lindex $parts 0]
    if {$first eq "xcore" && [llength $parts] > 2} {
        set memory [lindex $parts 1]
        set device [join [lrange $parts 2 end] .]
        switch -- $memory {
            xsh1 - xsh2 { return [list "S/H1, S/H2" $device] }
            xsh3 { return [list S/H3 $device] }
        }
    }
    set blocks {xbias bias xiref mirror xpark park xdrivers drivers}
    set block [expr {[dict exists $blocks $first] ? [dict get $blocks $first] : $first}]
    return [list $block [join [lrange $parts 1 end] .]]
}

# shares by block and device of a variance made of listings, each a pair of a listing and the factor
# (weight times gm squared) that turns its hold-node variance into the variance wanted; largest first
proc noise::shares {parts} {
    set variance [dict create]
    foreach {listing factor} $parts {
        dict for {name volts} [dict get $listing devices] {
            set key [label $name]
            set part [expr {$factor * $volts * $volts}]
            if {[dict exists $variance $key]} { set part [expr {$part + [dict get $variance $key]}] }
            dict set variance $key $part
        }
    }
    set total [tcl::mathop::+ {*}[dict values $variance]]
    if {$total <= 0} { error "no variance to share" }
    set result {}
    dict for {key part} $variance { lappend result [list {*}$key [expr {$part / $total}]] }
    return [lsort -real -decreasing -index 2 $result]
}

# a chain that missed its levels is no estimate: the sampled currents must match the written ones
proc noise::check_levels {figures} {
    set pairs {
        sample1_id_ua input_id_ua "S/H1 in Aj and from the column"
        held1_id_ua input_id_ua "S/H1 held in Sj and sampling the column"
        sample3_id_ua held3_id_ua "S/H3 sampling in Sj and held in Aj"
    }
    foreach {first second what} $pairs {
        set a [measure::figure $figures $first]
        set b [measure::figure $figures $second]
        if {abs($a - $b) > 0.2} { error "memory currents differ for $what: $a and $b uA" }
    }
}

# one corner's run: figures from its log and the three listings beside it
proc noise::corner {log listings} {
    variable cases
    variable held_gm
    set figures [measure::figures $log]
    check_levels $figures

    set result [dict create terms {} hold {} low {} gm {} largest {}]
    set parts {}
    set all_variance 0.0
    set low_variance 0.0
    foreach case $cases {
        set hold [measure::figure $figures ${case}_hold_uv]
        set low [measure::figure $figures ${case}_low_uv]
        set gm [measure::figure $figures [dict get $held_gm $case]]
        if {$hold <= 0 || $gm <= 0} { error "$log: $case has no hold-node noise or gm" }
        set listing [contributions [dict get $listings $case]]
        if {abs([dict get $listing total] * 1e6 / $hold - 1) > 1e-3} {
            error "[dict get $listings $case]: onoise_total differs from ${case}_hold_uv in $log"
        }
        set weight [dict get [weights] $case]
        lappend parts $listing [expr {$weight * pow($gm * 1e-6, 2)}]
        dict set result terms $case [expr {$hold * $gm * 1e-3}]
        dict set result hold $case $hold
        dict set result low $case $low
        dict set result gm $case $gm
        dict set result largest $case [lindex [shares [list $listing 1]] 0]
        set all_variance [expr {$all_variance + $weight * $gm * $gm * ($hold * $hold + $low * $low)}]
        set low_variance [expr {$low_variance + $weight * $gm * $gm * $low * $low}]
    }
    dict set result input_na [input_referred [dict get $result terms]]
    dict set result low_share [expr {$low_variance / $all_variance}]
    dict set result shares [shares $parts]
    return $result
}

proc noise::report {corner result} {
    variable cases
    variable titles
    variable lsb_na
    set input [dict get $result input_na]
    puts "\n$corner: [format %.1f $input] nA rms at the input, [format %.2f [expr {$input / $lsb_na}]] LSB"
    puts [format "  %-36s %9s %7s %8s %7s  %s" term "hold uV" "gm uS" "held nA" weight "largest device, share of the term"]
    foreach case $cases {
        lassign [dict get $result largest $case] block device share
        puts [format "  %-36s %9.1f %7.1f %8.1f %7.4f  %s %s, %.0f %%" [dict get $titles $case] \
            [dict get $result hold $case] [dict get $result gm $case] [dict get $result terms $case] \
            [dict get [weights] $case] $block $device [expr {100 * $share}]]
    }
    puts "  largest shares of the input variance:"
    foreach entry [lrange [dict get $result shares] 0 4] {
        lassign $entry block device share
        puts [format "    %-12s %-16s %5.1f %%" $block $device [expr {100 * $share}]]
    }
    puts [format "  below 3 MHz, left out: %.1f %% of the variance from 1 kHz" [expr {100 * [dict get $result low_share]}]]
}

if {[info exists argv0] && [file tail $argv0] eq "noise.tcl"} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root scripts tools.tcl]
    cd $root
    require_tools signoff ngspice

    # a run folder other than build/noise may be given
    set out [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/noise"}]
    set log $out.log
    set corners {tt ss_cold ff_hot}
    file mkdir [file dirname $out]

    # device probes and the listings name the schematic's transistors, so the core stays schematic here
    puts "held-current noise on the chain of memories, .noise on the schematic core at the top current"
    if {[catch {
        exec signoff sim benches/estimates.toml noise --corner [join $corners ,] --schematic --out $out -j 2 > $log 2>@1
    }]} {
        puts stderr "make noise: signoff sim failed; see $log"
        exit 1
    }

    set summary {}
    foreach corner $corners {
        set folder [file join $out spec noise $corner]
        set listings [dict create]
        foreach case $noise::cases { dict set listings $case [file join $folder $case.noise] }
        if {[catch {noise::corner [file join $folder run.log] $listings} result]} {
            puts stderr "make noise: $corner: $result"
            exit 1
        }
        noise::report $corner $result
        lappend summary $corner [dict get $result input_na]
    }

    puts "\ninput-referred, nA rms (LSB):"
    foreach {corner input} $summary {
        puts [format "  %-8s %6.1f (%.2f)" $corner $input [expr {$input / $noise::lsb_na}]]
    }
}
