iref mirror start-up: the converter held in reset while VDD ramps, the mirror's output current until it settles
.param iin=3u reference=10u ramp=1u tstop=31u
.option num_threads=1 klu
.include "cells/core.spice"
.include "cells/haicur.spice"

* supply ramped from 0 in {ramp}, as a duty-cycled sensor powers the column up
vvdd VDD VSS pwl(0 0 {ramp} {vdd})
vvss VSS 0 0

* column: the specification's 200 MOhm, 1 pF norton source, powered up with the supply; in reset
* it is parked on PARKC
iin VSS IIN pwl(0 0 {ramp} {iin})
rin IIN VSS 200meg
cin IIN VSS 1p

* reference: 10 uA into the pin from a 100 MOhm norton source, powered up with the supply, so that
* the operating point at time zero has every node at 0 V and the mirror's gate charges from IREF
iref VSS IREF pwl(0 0 {ramp} {reference})
rref IREF VSS 100meg

* converter, its decision into a kit-cell input as it would drive the sequencer's flop
xadc IIN IREF VDD VSS en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 q haicur
xqload q VSS VSS VDD VDD q_load sky130_fd_sc_hd__buf_1

* enables held in the sequencer's reset state through the ramp: S1 O1 P2 S3 RD PK (en0 en1 en5 en6
* en12 en14) high with the supply, the others low, each through a kit buffer as the sequencer's pins
ven_high en_high VSS pwl(0 0 {ramp} {vdd})
ven_low en_low VSS 0
xen0 en_high VSS VSS VDD VDD en0 sky130_fd_sc_hd__buf_1
xen1 en_high VSS VSS VDD VDD en1 sky130_fd_sc_hd__buf_1
xen2 en_low VSS VSS VDD VDD en2 sky130_fd_sc_hd__buf_1
xen3 en_low VSS VSS VDD VDD en3 sky130_fd_sc_hd__buf_1
xen4 en_low VSS VSS VDD VDD en4 sky130_fd_sc_hd__buf_1
xen5 en_high VSS VSS VDD VDD en5 sky130_fd_sc_hd__buf_1
xen6 en_high VSS VSS VDD VDD en6 sky130_fd_sc_hd__buf_1
xen7 en_low VSS VSS VDD VDD en7 sky130_fd_sc_hd__buf_1
xen8 en_low VSS VSS VDD VDD en8 sky130_fd_sc_hd__buf_1
xen9 en_low VSS VSS VDD VDD en9 sky130_fd_sc_hd__buf_1
xen10 en_low VSS VSS VDD VDD en10 sky130_fd_sc_hd__buf_1
xen11 en_low VSS VSS VDD VDD en11 sky130_fd_sc_hd__buf_1
xen12 en_high VSS VSS VDD VDD en12 sky130_fd_sc_hd__buf_1
xen13 en_low VSS VSS VDD VDD en13 sky130_fd_sc_hd__buf_1
xen14 en_high VSS VSS VDD VDD en14 sky130_fd_sc_hd__buf_1
xen15 en_low VSS VSS VDD VDD en15 sky130_fd_sc_hd__buf_1

.csparam ramp={ramp}
.csparam tstop={tstop}

* the mirror's output current, the drain current of its output cascode
.save @m.xadc.xiref.xm4.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
save v(xadc.xiref.g)
tran 5n $&tstop 0 10n
let iout = @m.xadc.xiref.xm4.msky130_fd_pr__nfet_01v8_lvt[id]

* the settled current is the mean over the last microsecond, against which the error is read;
* its change since five microseconds earlier shows whether the run was long enough
let t_end1 = tstop - 1u
let t_late0 = tstop - 6u
let t_late1 = tstop - 5u
meas tran final_a avg iout from=$&t_end1 to=$&tstop
meas tran late_a avg iout from=$&t_late0 to=$&t_late1
let final_ua = final_a * 1e6
let drift_pct = (late_a / final_a - 1) * 100

* error against the settled current at 3, 5 and 7 us after the supply settled
let err = (iout / final_a - 1) * 100
let t3 = ramp + 3u
let t5 = ramp + 5u
let t7 = ramp + 7u
meas tran err3_pct find err at=$&t3
meas tran err5_pct find err at=$&t5
meas tran err7_pct find err at=$&t7

* the last time the error leaves 0.05 % and one LSB (0.39 %), counted from the supply settled
let aerr = abs(err)
meas tran t005 when aerr=0.05 cross=last
meas tran t039 when aerr=0.390625 cross=last
let settle005_us = (t005 - ramp) * 1e6
let settle1lsb_us = (t039 - ramp) * 1e6
print final_ua drift_pct settle005_us settle1lsb_us err3_pct err5_pct err7_pct
wrdata startup_wave iout v(xadc.xiref.g)
.endc
.end
