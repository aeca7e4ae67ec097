haicur doubling bench, s/h3 holding twice the input
.param iin=5u phase=50n
.option num_threads=1
.include "cells/core.spice"
.include "cells/bias.spice"
.include "cells/park.spice"
.include "cells/drivers.spice"

* supply and bias
vvdd VDD VSS {vdd}
vvss VSS 0 0
ibias IBIAS VSS 10u
rbias IBIAS VSS 1g
xbias IBIAS VDD VSS VBP VBPC VBN VBNC bias

* column source, opposite extreme written first
iin VSS IIN pwl(0 {10u-iin} {3.2*phase} {10u-iin} {3.2*phase+1n} {iin})
rin IIN VSS 1g
cin IIN VSS 50f

* core, park loads and measuring source
xcore BUS CMP PARKP PARKN VDD VSS VBP VBPC VBN VBNC S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B core
xpark IIN BUS PARKC PARKN PARKP VBP VBPC VBN VBNC VDD VSS IN INB PK PKB park
cwire_bus BUS VSS 30f
cwire_cmp CMP VSS 15f
vcmp CMP VSS 0.9

* switch drivers, as in the converter
xdrivers en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 VDD VSS
+ S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B
+ RX RXB RC RCB RD RDB IN INB PK PKB STROBE drivers

* enables, typed out by scripts/doubling_drives.tcl
ven0 en0_source VSS pwl(0 {vdd} {1*phase+0.3n} {vdd} {1*phase+0.5n} 0 {4*phase+0.3n} 0 {4*phase+0.5n} {vdd} {5*phase+0.3n} {vdd} {5*phase+0.5n} 0)
xen0 en0_source VSS VSS VDD VDD en0 sky130_fd_sc_hd__buf_1
ven1 en1_source VSS pwl(0 {vdd} {1*phase+0.3n} {vdd} {1*phase+0.5n} 0 {2*phase+0.3n} 0 {2*phase+0.5n} {vdd} {3*phase+0.3n} {vdd} {3*phase+0.5n} 0 {4*phase+0.3n} 0 {4*phase+0.5n} {vdd} {5*phase+0.3n} {vdd} {5*phase+0.5n} 0 {6*phase+0.3n} 0 {6*phase+0.5n} {vdd} {7*phase+0.3n} {vdd} {7*phase+0.5n} 0)
xen1 en1_source VSS VSS VDD VDD en1 sky130_fd_sc_hd__buf_1
ven2 en2_source VSS pwl(0 0 {1*phase+0.3n} 0 {1*phase+0.5n} {vdd} {2*phase+0.3n} {vdd} {2*phase+0.5n} 0 {3*phase+0.3n} 0 {3*phase+0.5n} {vdd} {4*phase+0.3n} {vdd} {4*phase+0.5n} 0 {5*phase+0.3n} 0 {5*phase+0.5n} {vdd} {6*phase+0.3n} {vdd} {6*phase+0.5n} 0 {7*phase+0.3n} 0 {7*phase+0.5n} {vdd})
xen2 en2_source VSS VSS VDD VDD en2 sky130_fd_sc_hd__buf_1
ven3 en3_source VSS pwl(0 0 {1*phase+0.3n} 0 {1*phase+0.5n} {vdd} {2*phase+0.3n} {vdd} {2*phase+0.5n} 0 {5*phase+0.3n} 0 {5*phase+0.5n} {vdd} {6*phase+0.3n} {vdd} {6*phase+0.5n} 0)
xen3 en3_source VSS VSS VDD VDD en3 sky130_fd_sc_hd__buf_1
ven4 en4_source VSS pwl(0 0 {1*phase+0.3n} 0 {1*phase+0.5n} {vdd} {3*phase+0.3n} {vdd} {3*phase+0.5n} 0 {5*phase+0.3n} 0 {5*phase+0.5n} {vdd} {7*phase+0.3n} {vdd} {7*phase+0.5n} 0)
xen4 en4_source VSS VSS VDD VDD en4 sky130_fd_sc_hd__buf_1
ven5 en5_source VSS pwl(0 {vdd} {1*phase+0.3n} {vdd} {1*phase+0.5n} 0 {3*phase+0.3n} 0 {3*phase+0.5n} {vdd} {5*phase+0.3n} {vdd} {5*phase+0.5n} 0 {7*phase+0.3n} 0 {7*phase+0.5n} {vdd})
xen5 en5_source VSS VSS VDD VDD en5 sky130_fd_sc_hd__buf_1
ven6 en6_source VSS pwl(0 0 {2*phase+0.3n} 0 {2*phase+0.5n} {vdd} {3*phase+0.3n} {vdd} {3*phase+0.5n} 0 {6*phase+0.3n} 0 {6*phase+0.5n} {vdd} {7*phase+0.3n} {vdd} {7*phase+0.5n} 0)
xen6 en6_source VSS VSS VDD VDD en6 sky130_fd_sc_hd__buf_1
ven7 en7_source VSS pwl(0 0 {2*phase+0.3n} 0 {2*phase+0.5n} {vdd} {3*phase+0.3n} {vdd} {3*phase+0.5n} 0 {6*phase+0.3n} 0 {6*phase+0.5n} {vdd} {7*phase+0.3n} {vdd} {7*phase+0.5n} 0)
xen7 en7_source VSS VSS VDD VDD en7 sky130_fd_sc_hd__buf_1
ven8 en8_source VSS pwl(0 0 {3*phase+0.3n} 0 {3*phase+0.5n} {vdd} {4*phase+0.3n} {vdd} {4*phase+0.5n} 0 {7*phase+0.3n} 0 {7*phase+0.5n} {vdd})
xen8 en8_source VSS VSS VDD VDD en8 sky130_fd_sc_hd__buf_1
ven9 en9_source VSS pwl(0 {vdd} {2*phase+0.3n} {vdd} {2*phase+0.5n} 0 {4*phase+0.3n} 0 {4*phase+0.5n} {vdd} {6*phase+0.3n} {vdd} {6*phase+0.5n} 0)
xen9 en9_source VSS VSS VDD VDD en9 sky130_fd_sc_hd__buf_1
ven10 en10_source VSS 0
xen10 en10_source VSS VSS VDD VDD en10 sky130_fd_sc_hd__buf_1
ven11 en11_source VSS pwl(0 0 {3*phase+0.3n} 0 {3*phase+0.5n} {vdd} {4*phase+0.3n} {vdd} {4*phase+0.5n} 0 {7*phase+0.3n} 0 {7*phase+0.5n} {vdd})
xen11 en11_source VSS VSS VDD VDD en11 sky130_fd_sc_hd__buf_1
ven12 en12_source VSS pwl(0 {vdd} {3*phase+0.3n} {vdd} {3*phase+0.5n} 0 {4*phase+0.3n} 0 {4*phase+0.5n} {vdd} {7*phase+0.3n} {vdd} {7*phase+0.5n} 0)
xen12 en12_source VSS VSS VDD VDD en12 sky130_fd_sc_hd__buf_1
ven13 en13_source VSS pwl(0 {vdd} {2*phase+0.3n} {vdd} {2*phase+0.5n} 0 {4*phase+0.3n} 0 {4*phase+0.5n} {vdd} {6*phase+0.3n} {vdd} {6*phase+0.5n} 0)
xen13 en13_source VSS VSS VDD VDD en13 sky130_fd_sc_hd__buf_1
ven14 en14_source VSS pwl(0 0 {2*phase+0.3n} 0 {2*phase+0.5n} {vdd} {4*phase+0.3n} {vdd} {4*phase+0.5n} 0 {6*phase+0.3n} 0 {6*phase+0.5n} {vdd})
xen14 en14_source VSS VSS VDD VDD en14 sky130_fd_sc_hd__buf_1
ven15 en15_source VSS pwl(0 0 {3.5*phase+0.3n} 0 {3.5*phase+0.5n} {vdd} {4*phase+0.3n} {vdd} {4*phase+0.5n} 0 {7.5*phase+0.3n} 0 {7.5*phase+0.5n} {vdd})
xen15 en15_source VSS VSS VDD VDD en15 sky130_fd_sc_hd__buf_1

.csparam twice={2 * iin}

.control
set num_threads=1
save v(bus) i(vcmp)

* the held output of the second pass, after the move to cmp has settled, at 50 and 100 ns phases
let errors = vector(2)
let bus_sum = vector(2)
let pass = 0
foreach length 50e-9 100e-9
  alterparam phase = $length
  reset
  let tstop = 8 * $length
  let from = 7.6 * $length
  let to = 7.96 * $length
  let sum_at = 6.9 * $length
  tran 0.1n $&tstop
  meas tran iout avg i(vcmp) from=$&from to=$&to
  meas tran bus_level find v(bus) at=$&sum_at
  let errors[pass] = iout - twice
  let bus_sum[pass] = bus_level
  let pass = pass + 1
  destroy all
end

let signed_na = errors[0] * 1e9
let error_na = abs(signed_na)
let signed_100_na = errors[1] * 1e9
let settling_na = abs(errors[0] - errors[1]) * 1e9
let bus_s_v = bus_sum[0]
echo signed_na = $&signed_na
echo error_na = $&error_na
echo signed_100_na = $&signed_100_na
echo settling_na = $&settling_na
echo bus_s_v = $&bus_s_v
.endc
.end
