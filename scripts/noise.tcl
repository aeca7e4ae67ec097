# make noise: held-current noise of each memory from .noise at the top current, an estimate
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tools.tcl]
source [file join $root scripts measure.tcl]
cd $root
require_tools signoff ngspice

set out build/noise
set log build/noise.log
file mkdir build

# device probes name the schematic's transistors, so the core stays schematic here
set status [catch {
    exec signoff sim benches/estimates.toml noise --corner tt,ss_cold,ff_hot --schematic --out $out -j 3 > $log 2>@1
}]
if {$status} {
    puts stderr "make noise: signoff sim failed; see $log"
    exit 1
}

puts "held-current noise, rms, estimated from .noise at 10 uA into S/H1 and 20 uA into S/H3 (schematic)"
puts [format "%-8s %10s %10s %10s %10s %12s" corner "hold1 uV" "S/H1 nA" "hold3 uV" "S/H3 nA" "input nA"]
foreach corner {tt ss_cold ff_hot} {
    set figures [measure::figures [file join $out spec noise $corner run.log]]
    set row [list $corner]
    foreach name {hold1_uv sh1_na hold3_uv sh3_na input_na} {
        lappend row [format %.1f [measure::figure $figures $name]]
    }
    puts [format "%-8s %10s %10s %10s %10s %12s" {*}$row]
}
