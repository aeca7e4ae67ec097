# make model: the model bench at each corner, its figures in a table, and with NOISE the spread of codes
# under held-current noise at the eight locked inputs
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tools.tcl]
source [file join $root model ramp.tcl]
cd $root

set known {tt ss_cold ff_hot}
set inputs {0.2u 1.3u 2.9u 4.98u 5.02u 6.7u 8.1u 9.8u}
set conversions 1000
set seed 1

proc stop {message} {
    puts stderr "make model: $message"
    exit 2
}

# arguments: --check, --corner name,..., --noise corner:nA,...
set check_only 0
set corners $known
set noise [dict create]
while {[llength $argv] > 0} {
    set argv [lassign $argv option]
    switch -- $option {
        --check { set check_only 1 }
        --corner {
            set argv [lassign $argv value]
            set corners [split $value ,]
            if {[llength $corners] == 0} { stop "CORNER is empty; the corners are [join $known {, }]" }
            foreach corner $corners {
                if {$corner ni $known} { stop "unknown corner '$corner'; the corners are [join $known {, }]" }
            }
        }
        --noise {
            set argv [lassign $argv value]
            foreach item [split $value ,] {
                if {![regexp {^([a-z_]+):([0-9]*\.?[0-9]+)$} $item -> corner sigma] || $corner ni $known || $sigma <= 0} {
                    stop "NOISE item '$item' is not corner:nA with a known corner and a positive sigma, such as tt:47"
                }
                dict set noise $corner $sigma
            }
            if {[dict size $noise] == 0} { stop "NOISE is empty; give corner:nA items, such as tt:47,ss_cold:45,ff_hot:51" }
        }
        default { stop "unknown argument '$option'" }
    }
}
if {[dict size $noise] > 0} {
    foreach corner $corners {
        if {![dict exists $noise $corner]} { stop "NOISE gives no sigma for $corner" }
    }
}
require_tools iverilog vvp
if {$check_only} { exit 0 }
require_tools signoff ngspice

# the bench, one corner at a time, because each fit runs its cell benches one after another
set out build/model/bench
set log build/model/bench.log
file mkdir build/model
file delete -force $log
set failed {}
foreach corner $corners {
    puts "model bench at $corner; simulator output in $log"
    if {[catch {exec signoff sim signoff/haicur.toml model --corner $corner --out $out/$corner >> $log 2>@1}]} {
        lappend failed $corner
    }
}

set names {dnl_lsb inl_lsb missing_codes copy_a_na copy_b_ppm g_n_ns g_p_ns tau_n_ns tau_p_ns offset_na iref_ua}
puts ""
puts [format "%-8s %8s %8s %8s %10s %10s %8s %8s %9s %9s %10s %9s" corner "DNL LSB" "INL LSB" missing \
    "a nA" "b ppm" "g_n nS" "g_p nS" "tau_n ns" "tau_p ns" "offset nA" "Iref uA"]
set fitted [dict create]
foreach corner $corners {
    set folder [file join $out $corner spec model $corner]
    if {[catch {measure::figures [file join $folder command.log]} figures] || ![dict exists $figures dnl_lsb]} {
        puts [format "%-8s %s" $corner "no figures; see $log and $folder"]
        if {$corner ni $failed} { lappend failed $corner }
        continue
    }
    set row [list $corner]
    foreach name $names { lappend row [measure::figure $figures $name] }
    puts [format "%-8s %8.3f %8.3f %8.0f %10.2f %10.1f %8.2f %8.2f %9.3f %9.3f %10.2f %9.4f" {*}$row]
    dict set fitted $corner [model::read_params [file join $folder model.params]]
}
puts "INL against the line through the end points, from a ramp of 16 points a code over every code"

# spread of codes, with each memory's sigma equal to the input-referred one: with equal sigmas the
# three memories' noise refers to the input as (2 n1^2 + n3^2) / 3 = n^2
if {[dict size $noise] > 0 && [dict size $fitted] > 0} {
    set vvp [model::build build/model/noise]
    puts ""
    puts "held-current noise, $conversions conversions an input, seed $seed: fractions that read the ideal code and 1, 2, 3 or more codes from it"
    puts [format "%-8s %8s %10s %6s %8s %8s %8s %8s" corner "sigma nA" "Iin (uA)" ideal 0 1 2 ">=3"]
    dict for {corner params} $fitted {
        set sigma [expr {[dict get $noise $corner] * 1e-9}]
        foreach text $inputs {
            set iin [measure::value $text]
            set fractions [model::noise $vvp $params $iin $sigma $conversions $seed]
            lassign [measure::ideal_code $iin $model::reference] ideal
            puts [format "%-8s %8.1f %10.2f %6d %8.3f %8.3f %8.3f %8.3f" $corner [dict get $noise $corner] \
                [expr {$iin * 1e6}] $ideal {*}$fractions]
        }
    }
}

if {[llength $failed] > 0} {
    puts stderr "make model: the model bench failed at [join $failed {, }]; see $log"
    exit 1
}
exit 0
