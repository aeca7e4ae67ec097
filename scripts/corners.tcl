# make corners: every bench at every corner, with the mismatch samples that the rows ask for
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tools.tcl]
cd $root
require_tools signoff ngspice iverilog vvp

set benches {adc doubling rout offset nmem_loop pmem_loop tia_loop iref_match cmp_step switch_order startup}
set status [catch {
    exec signoff sim signoff/haicur.toml {*}$benches --corner tt,ss_cold,ff_hot --out build/corners -j 8 >@ stdout 2>@ stderr
}]
puts "tables: build/corners/spec/table.md and values.csv"
exit $status
