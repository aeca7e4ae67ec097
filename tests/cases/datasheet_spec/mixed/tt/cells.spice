* The cells of bench adc
* core, extracted by Magic
.subckt core BUS CMP
X0 xsh2_out O2B BUS VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35
.ends
* cmp
.subckt cmp CMP VDD VSS STROBE Q
.ends
