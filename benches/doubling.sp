haicur doubling bench, s/h3 holding twice the input
.param iin=5u phase=50n passes=1 step=0.1n hold_step=0
* passes=2 adds the 100 ns pass for the settling figure, and hold_step=1 the hold step after C2
* that the model's fit reads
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

* column source: the opposite extreme for the first sum after idle, then the input
iin VSS IIN pwl(0 {10u-iin} {4.5*phase} {10u-iin} {4.5*phase+1n} {iin})
rin IIN VSS 1g
cin IIN VSS 50f

* core, park loads and measuring sources
* vpark lowers the core's park node in the hold step at the end, and vcmp lowers CMP at the same time,
* 0.2 V each, so every output stays inside its rout window at every corner
xcore BUS CMP PARKP_CORE PARKN VDD VSS VBP VBPC VBN VBNC S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B core
xpark IIN BUS PARKC PARKN PARKP VBP VBPC VBN VBNC VDD VSS IN INB PK PKB park
vpark PARKP_CORE PARKP pwl(0 0 {10*phase} 0 {10*phase+1n} -0.2)
cwire_bus BUS VSS 30f
cwire_cmp CMP VSS 15f
vcmp CMP VSS pwl(0 0.9 {10*phase} 0.9 {10*phase+1n} 0.7)

* switch drivers, as in the converter
xdrivers en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 VDD VSS
+ S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B
+ RX RXB RC RCB RD RDB IN INB PK PKB STROBE RST RSTB drivers

* enables from the reset state, typed out by scripts/doubling_drives.tcl
ven0 en0_source VSS pwl(0 {vdd} {2*phase+0.3n} {vdd} {2*phase+0.5n} 0 {5*phase+0.3n} 0 {5*phase+0.5n} {vdd} {6*phase+0.3n} {vdd} {6*phase+0.5n} 0)
xen0 en0_source VSS VSS VDD VDD en0 sky130_fd_sc_hd__buf_1
ven1 en1_source VSS pwl(0 {vdd} {2*phase+0.3n} {vdd} {2*phase+0.5n} 0 {3*phase+0.3n} 0 {3*phase+0.5n} {vdd} {4*phase+0.3n} {vdd} {4*phase+0.5n} 0 {5*phase+0.3n} 0 {5*phase+0.5n} {vdd} {6*phase+0.3n} {vdd} {6*phase+0.5n} 0 {8*phase+0.3n} 0 {8*phase+0.5n} {vdd} {9*phase+0.3n} {vdd} {9*phase+0.5n} 0)
xen1 en1_source VSS VSS VDD VDD en1 sky130_fd_sc_hd__buf_1
ven2 en2_source VSS pwl(0 0 {2*phase+0.3n} 0 {2*phase+0.5n} {vdd} {3*phase+0.3n} {vdd} {3*phase+0.5n} 0 {4*phase+0.3n} 0 {4*phase+0.5n} {vdd} {5*phase+0.3n} {vdd} {5*phase+0.5n} 0 {6*phase+0.3n} 0 {6*phase+0.5n} {vdd} {8*phase+0.3n} {vdd} {8*phase+0.5n} 0 {9*phase+0.3n} 0 {9*phase+0.5n} {vdd})
xen2 en2_source VSS VSS VDD VDD en2 sky130_fd_sc_hd__buf_1
ven3 en3_source VSS pwl(0 0 {2*phase+0.3n} 0 {2*phase+0.5n} {vdd} {3*phase+0.3n} {vdd} {3*phase+0.5n} 0 {6*phase+0.3n} 0 {6*phase+0.5n} {vdd} {7*phase+0.3n} {vdd} {7*phase+0.5n} 0)
xen3 en3_source VSS VSS VDD VDD en3 sky130_fd_sc_hd__buf_1
ven4 en4_source VSS pwl(0 0 {2*phase+0.3n} 0 {2*phase+0.5n} {vdd} {4*phase+0.3n} {vdd} {4*phase+0.5n} 0 {6*phase+0.3n} 0 {6*phase+0.5n} {vdd} {7*phase+0.3n} {vdd} {7*phase+0.5n} 0 {8*phase+0.3n} 0 {8*phase+0.5n} {vdd} {9*phase+0.3n} {vdd} {9*phase+0.5n} 0)
xen4 en4_source VSS VSS VDD VDD en4 sky130_fd_sc_hd__buf_1
ven5 en5_source VSS pwl(0 {vdd} {2*phase+0.3n} {vdd} {2*phase+0.5n} 0 {4*phase+0.3n} 0 {4*phase+0.5n} {vdd} {6*phase+0.3n} {vdd} {6*phase+0.5n} 0 {7*phase+0.3n} 0 {7*phase+0.5n} {vdd} {8*phase+0.3n} {vdd} {8*phase+0.5n} 0 {9*phase+0.3n} 0 {9*phase+0.5n} {vdd})
xen5 en5_source VSS VSS VDD VDD en5 sky130_fd_sc_hd__buf_1
ven6 en6_source VSS pwl(0 {vdd} {4*phase+0.3n} {vdd} {4*phase+0.5n} 0 {8*phase+0.3n} 0 {8*phase+0.5n} {vdd} {9*phase+0.3n} {vdd} {9*phase+0.5n} 0)
xen6 en6_source VSS VSS VDD VDD en6 sky130_fd_sc_hd__buf_1
ven7 en7_source VSS pwl(0 0 {3*phase+0.3n} 0 {3*phase+0.5n} {vdd} {4*phase+0.3n} {vdd} {4*phase+0.5n} 0 {7*phase+0.3n} 0 {7*phase+0.5n} {vdd} {9*phase+0.3n} {vdd} {9*phase+0.5n} 0)
xen7 en7_source VSS VSS VDD VDD en7 sky130_fd_sc_hd__buf_1
ven8 en8_source VSS pwl(0 0 {4*phase+0.3n} 0 {4*phase+0.5n} {vdd} {7*phase+0.3n} {vdd} {7*phase+0.5n} 0 {9*phase+0.3n} 0 {9*phase+0.5n} {vdd})
xen8 en8_source VSS VSS VDD VDD en8 sky130_fd_sc_hd__buf_1
ven9 en9_source VSS 0
xen9 en9_source VSS VSS VDD VDD en9 sky130_fd_sc_hd__buf_1
ven10 en10_source VSS 0
xen10 en10_source VSS VSS VDD VDD en10 sky130_fd_sc_hd__buf_1
ven11 en11_source VSS 0
xen11 en11_source VSS VSS VDD VDD en11 sky130_fd_sc_hd__buf_1
ven12 en12_source VSS vdd
xen12 en12_source VSS VSS VDD VDD en12 sky130_fd_sc_hd__buf_1
ven13 en13_source VSS pwl(0 0 {1*phase+0.3n} 0 {1*phase+0.5n} {vdd} {3*phase+0.3n} {vdd} {3*phase+0.5n} 0 {5*phase+0.3n} 0 {5*phase+0.5n} {vdd} {8*phase+0.3n} {vdd} {8*phase+0.5n} 0)
xen13 en13_source VSS VSS VDD VDD en13 sky130_fd_sc_hd__buf_1
ven14 en14_source VSS pwl(0 {vdd} {1*phase+0.3n} {vdd} {1*phase+0.5n} 0 {3*phase+0.3n} 0 {3*phase+0.5n} {vdd} {5*phase+0.3n} {vdd} {5*phase+0.5n} 0 {7*phase+0.3n} 0 {7*phase+0.5n} {vdd})
xen14 en14_source VSS VSS VDD VDD en14 sky130_fd_sc_hd__buf_1
ven15 en15_source VSS pwl(0 0 {4.5*phase+0.3n} 0 {4.5*phase+0.5n} {vdd} {5*phase+0.3n} {vdd} {5*phase+0.5n} 0 {9.5*phase+0.3n} 0 {9.5*phase+0.5n} {vdd})
xen15 en15_source VSS VSS VDD VDD en15 sky130_fd_sc_hd__buf_1

.csparam twice={2 * iin}
.csparam opposite={2 * (10u - iin)}
.csparam passes={passes}
.csparam step={step}
.csparam hold_step={hold_step}

.control
set num_threads=1
save v(bus) i(vcmp) i(vpark)

* results live in the const plot, because each pass's own plot is destroyed
let lengths = vector(2)
let lengths[0] = 50e-9
let lengths[1] = 100e-9
let errors = vector(2)
let first_sum_na = 0
let bus_n_v = 0
let bus_s_v = 0
let g3_ns = 0
let g12_ns = 0
let tau_n_ns = 0
let tau_p_ns = 0
let pass = 0
while pass < passes
  let length = lengths[pass]
  if pass > 0
    alterparam phase = $&length
    reset
  end
  let tstop = 10 * length
  if pass = 0 & hold_step > 0
    let tstop = 11 * length
  end
  tran $&step $&tstop

  * first sum after idle in C1, and the measured sum in C2, each after the move to cmp has settled
  let from = 4.6 * length
  let to = 4.96 * length
  meas tran first_a avg i(vcmp) from=$&from to=$&to
  let from = 9.6 * length
  let to = 9.96 * length
  meas tran second_a avg i(vcmp) from=$&from to=$&to
  meas tran park_a avg i(vpark) from=$&from to=$&to
  let errors[pass] = second_a - twice

  * bus where S/H3 held the opposite extreme, and where it sampled
  let from = 7.6 * length
  let to = 7.96 * length
  meas tran bus_n avg v(bus) from=$&from to=$&to
  let from = 8.6 * length
  let to = 8.96 * length
  meas tran bus_s avg v(bus) from=$&from to=$&to

  * hold step: cmp and the core's park node 0.2 V down once C2 is read, read again a phase later
  if pass = 0 & hold_step > 0
    let from = 10.6 * length
    let to = 10.96 * length
    meas tran stepped_a avg i(vcmp) from=$&from to=$&to
    meas tran park_stepped_a avg i(vpark) from=$&from to=$&to
    let const.g3_ns = (stepped_a - second_a) / 0.2 * 1e9
    let const.g12_ns = (park_stepped_a - park_a) / 0.2 * 1e9
  end

  * settling of S/H1 in I1 and of S/H3 in S2: last time bus is 1/e of its jump from the end level
  let start = length + 0.3n
  let finish = 1.98 * length
  meas tran jump_start find v(bus) at=$&start
  meas tran jump_end find v(bus) at=$&finish
  let level = jump_end + (jump_start - jump_end) / 2.718281828
  meas tran crossing_n when v(bus)=$&level cross=LAST from=$&start to=$&finish
  let start = 8 * length + 0.3n
  let finish = 8.98 * length
  meas tran jump_start find v(bus) at=$&start
  meas tran jump_end find v(bus) at=$&finish
  let level = jump_end + (jump_start - jump_end) / 2.718281828
  meas tran crossing_p when v(bus)=$&level cross=LAST from=$&start to=$&finish

  if pass = 0
    let const.first_sum_na = (first_a - opposite) * 1e9
    let const.bus_n_v = bus_n
    let const.bus_s_v = bus_s
    let const.tau_n_ns = (crossing_n - length - 0.5n) * 1e9
    let const.tau_p_ns = (crossing_p - 8 * length - 0.5n) * 1e9
  end
  let pass = pass + 1
  destroy all
end

let signed_na = errors[0] * 1e9
let error_na = abs(signed_na)
echo signed_na = $&signed_na
echo error_na = $&error_na
echo first_sum_na = $&first_sum_na
echo twice_a = $&twice
echo bus_n_v = $&bus_n_v
echo bus_s_v = $&bus_s_v
echo cmp_v = 0.9
if hold_step > 0
  echo g3_ns = $&g3_ns
  echo g12_ns = $&g12_ns
end
echo tau_n_ns = $&tau_n_ns
echo tau_p_ns = $&tau_p_ns
if passes > 1
  let signed_100_na = errors[1] * 1e9
  let settling_na = abs(errors[0] - errors[1]) * 1e9
  echo signed_100_na = $&signed_100_na
  echo settling_na = $&settling_na
end
.endc
.end
