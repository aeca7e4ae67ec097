* The cells of bench offset
* cmp
.subckt cmp CMP VDD VSS STROBE Q
.ends
* core
.subckt core BUS CMP
.ends
