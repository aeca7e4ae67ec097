# loop gains of one memory: the sampling loop and the regulated cascode in hold
# usage: tclsh benches/memory_loop.tcl nmem|pmem, from the project root under signoff

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop.tcl]

proc fail {message} {
    puts stderr "memory_loop: $message"
    exit 1
}

# held currents, from a residue near zero to full scale
set setups {
    nmem {cell mem_n memory xsh1 twin xsh2 held {0 5e-6 10e-6}}
    pmem {cell mem_p memory xsh3 twin "" held {0 10e-6 19.6e-6}}
}
if {[llength $argv] != 1 || ![dict exists $setups [lindex $argv 0]]} { fail "usage: memory_loop.tcl nmem|pmem" }
set kind [lindex $argv 0]
set setup [dict get $setups $kind]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set work $env(SIGNOFF_DIR)

# cell netlist with the cascode opened
if {[catch {
    set handle [open $env(SIGNOFF_NETLIST)]
    set netlist [read $handle]
    close $handle
    set opened [loop::open_cascode $netlist [dict get $setup cell]]
} message]} { fail $message }
set handle [open [file join $work opened.spice] w]
puts $handle $opened
close $handle

# switch controls, each a true and complement drive through 500 ohm with its wire load
set controls {s1 o1 p1 s2 o2 p2 s3 ox oc p3 in pk}

proc drives {state} {
    set text ""
    foreach control $::controls {
        set level [expr {[dict exists $state $control] ? [dict get $state $control] : 0}]
        set name [string toupper $control]
        append text "vdrv_$control drv_$control VSS {vdd*$level}\n"
        append text "rdrv_$control drv_$control $name 500\n"
        append text "cwire_$control $name VSS 10f\n"
        append text "vdrv_${control}b drv_${control}b VSS {vdd*(1-$level)}\n"
        append text "rdrv_${control}b drv_${control}b ${name}B 500\n"
        append text "cwire_${control}b ${name}B VSS 10f\n"
    }
    return $text
}

# drive changes from one state to another, as control lines
proc switch_to {from to} {
    set text ""
    foreach control $::controls {
        set old [expr {[dict exists $from $control] ? [dict get $from $control] : 0}]
        set new [expr {[dict exists $to $control] ? [dict get $to $control] : 0}]
        if {$old == $new} { continue }
        append text "alter @vdrv_$control\[dc\] = [expr {$new * $::env(SIGNOFF_VDD)}]\n"
        append text "alter @vdrv_${control}b\[dc\] = [expr {(1 - $new) * $::env(SIGNOFF_VDD)}]\n"
    }
    return $text
}

proc deck_start {title netlist} {
    global env root
    return "$title
.include $env(SIGNOFF_HEADER)
.include $netlist
.include [file join $root cells core.spice]
.option num_threads=1

* supply and bias
vvdd VDD VSS {vdd}
vvss VSS 0 0
ibias IBIAS VSS 10u
rbias IBIAS VSS 1g
xbias IBIAS VDD VSS VBP VBPC VBN VBNC bias

* column, parked throughout
iin VSS IIN 5u
rin IIN VSS 200meg
cin IIN VSS 1p

* core and park loads
xcore BUS CMP PARKP PARKN VDD VSS VBP VBPC VBN VBNC S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B core
xpark IIN BUS PARKC PARKN PARKP VBP VBPC VBN VBNC VDD VSS IN INB PK PKB park
cwire_bus BUS VSS 30f
cwire_cmp CMP VSS 15f
vcmp CMP VSS {vdd/2}
"
}

# middlebrook's double injection: series voltage from the return node into the forward node, then current into the return node
proc injection {forward return} {
    return "vinject $return $forward dc 0 ac 1
iinject VSS $return dc 0 ac 0
"
}

proc loop_control {forward return table} {
    return "ac dec 40 1k 100g
let vforward = v($forward)
let vreturn = v($return)
alter @vinject\[acmag\] = 0
alter @iinject\[acmag\] = 1
ac dec 40 1k 100g
let iforward = i(vinject)
let tv = -ac1.vreturn / ac1.vforward
let ti = (1 - iforward) / iforward
let loop = (tv * ti - 1) / (tv + ti + 2)
wrdata $table loop
"
}

proc run {name deck} {
    global work
    set path [file join $work $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    file delete -force [file join $work $name.data]
    if {[catch {exec ngspice -b $path -o [file join $work $name.log] 2>@1} message]} { fail "$name: ngspice failed: $message" }
    set handle [open [file join $work $name.log]]
    set log [read $handle]
    close $handle
    if {[regexp -nocase -line {^.*(error|singular|timestep too small|no convergence).*$} $log line]} { fail "$name: $line" }
    if {[catch {loop::margin [loop::read_table [file join $work $name.data]]} result]} { fail "$name: $result" }
    return $result
}

set memory [dict get $setup memory]
set twin [dict get $setup twin]

# the twin nmos memory shares the opened cell, so its own loop is closed again here
set twin_close ""
if {$twin ne ""} { set twin_close "vtwin xcore.$twin.drain xcore.$twin.sense dc 0\n" }

# sampling loop: the memory's own gate switch is held open and a copy of the pair in the bench closes
# the loop, because the loop never leaves the cell; the break sits between that copy and the hold node
if {$kind eq "nmem"} {
    set sampling {s1 0 o1 1 s2 1 p2 1 s3 1 p3 1 pk 1}
    set sample_current "isample VSS BUS 5u"
} else {
    set sampling {s1 1 p1 1 s2 1 p2 1 s3 0 ox 1 pk 1}
    set sample_current "isample BUS VSS 10u"
}
set deck [deck_start "haicur $kind sampling loop gain" $env(SIGNOFF_NETLIST)]
append deck "\n* sampling current from the bus\n$sample_current\nrsource BUS VSS 1g\n"
append deck "\n* switch drives\n[drives $sampling]"
append deck "
* sampling loop break
vdrv_sr drv_sr VSS {vdd}
rdrv_sr drv_sr sr 500
cwire_sr sr VSS 10f
vdrv_srb drv_srb VSS 0
rdrv_srb drv_srb srb 500
cwire_srb srb VSS 10f
xsrn xcore.$memory.out sr returned VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsrp xcore.$memory.out srb returned VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

[injection xcore.$memory.hold returned]
.control
set num_threads=1
[loop_control xcore.$memory.hold returned [file join $work sample.data]].endc
.end
"
set sample [run sample $deck]

# cascode loop in hold, after a write: the memory samples its current, then holds it into one of its loads
# the bus load is the memory that samples in the same phase (S/H3 in Sj, or S/H1 in Aj with Iref on the bus
# above 10 uA), the park load is the park block's replica (nmos memories in I2, Cj and Bj, S/H3 in I1 and I2)
if {$kind eq "nmem"} {
    set write {s1 1 o1 1 s2 1 o2 1 s3 1 p3 1 pk 1}
    set loads {
        bus {o1 1 o2 1 s3 1 ox 1 pk 1}
        park {p1 1 p2 1 s3 1 p3 1 pk 1}
    }
    set hold_nodes [list $memory $twin]
} else {
    set write {s1 1 p1 1 s2 1 p2 1 s3 1 ox 1 pk 1}
    set loads {
        bus {s1 1 o1 1 s2 1 p2 1 ox 1 pk 1}
        park {s1 1 p1 1 s2 1 p2 1 p3 1 pk 1}
    }
    set hold_nodes [list $memory]
}

set cascode {}
foreach {load hold} $loads {
    foreach held [dict get $setup held] {
        if {$kind eq "nmem"} {
            set write_bus [expr {2 * $held}]
            set hold_bus 0
        } else {
            set write_bus [expr {-$held}]
            set hold_bus [expr {$held > 10e-6 && $load eq "bus" ? -10e-6 : 0}]
        }

        set deck [deck_start "haicur $kind cascode loop gain in hold" [file join $work opened.spice]]
        append deck "\n* bus current, positive into the bus\nibus VSS BUS $write_bus\nrsource BUS VSS 1g\n"
        append deck "\n* switch drives\n[drives $write]"
        append deck "
* held gates
* each hold node is tied to a source through an inductor, which keeps the written gate voltage at dc
* against switch leakage and leaves the node floating, as in hold, from the first analysis frequency up.
* the series resistor opens the tie while the memory is written.
"
        set release ""
        foreach node $hold_nodes {
            append deck "vhold_$node held_$node VSS 0\n"
            append deck "lhold_$node tie_$node held_$node 1e9\n"
            append deck "rhold_$node xcore.$node.hold tie_$node 1e15\n"
            append release "let written = v(xcore.$node.hold)\n"
            append release "alter @vhold_$node\[dc\] = written\n"
            append release "alter @rhold_$node\[resistance\] = 1\n"
        }
        append deck "
* cascode break at the gate of xm3
$twin_close[injection xcore.$memory.sense xcore.$memory.drain]
.control
set num_threads=1
op
${release}[switch_to $write $hold]alter @ibus\[dc\] = $hold_bus
[loop_control xcore.$memory.sense xcore.$memory.drain [file join $work cascode.data]].endc
.end
"
        set result [run cascode $deck]
        dict set result held $held
        dict set result load $load
        puts [format "cascode loop, %.3g uA held into the %s: %.2f deg at %.4g Hz, %.1f dB at 1 kHz" \
            [expr {$held * 1e6}] $load [dict get $result pm_deg] [dict get $result cross_hz] [dict get $result dc_gain_db]]
        if {$cascode eq "" || [dict get $result pm_deg] < [dict get $cascode pm_deg]} { set cascode $result }
    }
}

puts "sample_pm_deg = [format %.3f [dict get $sample pm_deg]]"
puts "sample_cross_hz = [format %.5g [dict get $sample cross_hz]]"
puts "sample_dc_gain_db = [format %.3f [dict get $sample dc_gain_db]]"
puts "rgc_pm_deg = [format %.3f [dict get $cascode pm_deg]]"
puts "rgc_cross_hz = [format %.5g [dict get $cascode cross_hz]]"
puts "rgc_dc_gain_db = [format %.3f [dict get $cascode dc_gain_db]]"
puts "rgc_held_ua = [format %.3g [expr {[dict get $cascode held] * 1e6}]]"
