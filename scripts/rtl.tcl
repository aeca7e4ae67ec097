#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set output [file join $root build rtl haicur_cosim.vvp]

# find iverilog
# ngspice runs the file in its own libvvp, which refuses files from another Icarus release,
# so the iverilog installed beside ngspice is taken before the first one on PATH
set compiler ""
if {[info exists env(IVERILOG)] && $env(IVERILOG) ne ""} {
    set compiler $env(IVERILOG)
} else {
    set spice [auto_execok ngspice]
    if {$spice ne ""} {
        set beside [file join [file dirname [lindex $spice 0]] iverilog]
        if {[file executable $beside]} {
            set compiler $beside
        }
    }
    if {$compiler eq ""} {
        set compiler [lindex [auto_execok iverilog] 0]
    }
}
if {$compiler eq "" || ![file executable [lindex [auto_execok $compiler] 0]]} {
    puts stderr "rtl.tcl: iverilog (Icarus Verilog) was not found, so the d_cosim model cannot be built"
    exit 1
}

# compile
file mkdir [file dirname $output]
set command [list $compiler -g2012 -Wall -s haicur_cosim -o $output \
    [file join $root rtl haicur_cosim.sv] \
    [file join $root rtl haicur_seq.sv]]
if {[catch {exec {*}$command 2>@1} log]} {
    file delete -force $output
    puts stderr "rtl.tcl: iverilog failed\n$log"
    exit 1
}
if {$log ne ""} {
    puts $log
}

set version [lindex [split [exec $compiler -V 2>@1] "\n"] 0]
puts "rtl.tcl: wrote $output with $version"
