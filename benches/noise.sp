haicur held-current noise on the chain of memories, schematic core, from .noise at the top current
.param iin=10u
.option num_threads=1
.include "cells/core.spice"
.include "cells/bias.spice"
.include "cells/park.spice"
.include "cells/iref.spice"
.include "cells/drivers.spice"

* supply
vvdd VDD VSS {vdd}
vvss VSS 0 0

* pixel column: norton source of 200 MOhm and 1 pF
iin VSS IIN {iin} ac 1
rcolumn IIN VSS 200meg
ccolumn IIN VSS 1p

* reference: 10 uA into the pin from a 100 MOhm norton source, bias generator from the mirror's leg
iref VSS IREF 10u
rref IREF VSS 100meg

* blocks as in the top, with its wire loads; the comparator is left out and CMP held at its trip level
xcore BUS CMP PARKP PARKN VDD VSS VBP VBPC VBN VBNC S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B core
xiref IREF BUS CMP PARKP IBIAS VDD VSS RX RXB RC RCB RD RDB iref
xbias IBIAS VDD VSS VBP VBPC VBN VBNC bias
xpark IIN BUS PARKC PARKN PARKP VBP VBPC VBN VBNC VDD VSS IN INB PK PKB park
cbus BUS VSS 30f
ccmp CMP VSS 15f
vcmp CMP VSS 0.7

xdrivers en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 VDD VSS
+ S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B
+ RX RXB RC RCB RD RDB IN INB PK PKB STROBE RST RSTB drivers

* enables: S1 O1 P1 S2 O2 P2 S3 OX OC P3 RX RC RD IN PK STROBE, set in the control section
ven0 en0 VSS 0
ven1 en1 VSS 0
ven2 en2 VSS 0
ven3 en3 VSS 0
ven4 en4 VSS 0
ven5 en5 VSS 0
ven6 en6 VSS 0
ven7 en7 VSS 0
ven8 en8 VSS 0
ven9 en9 VSS 0
ven10 en10 VSS 0
ven11 en11 VSS 0
ven12 en12 VSS 0
ven13 en13 VSS 0
ven14 en14 VSS 0
ven15 en15 VSS 0

* writing current, into BUS
iwrite VSS BUS 0

* hold-node ties
* a held memory's gate is tied at the level it was written to, so its channel and bias noise reach BUS
* while its own hold node stays quiet. the ties are noiseless, because a 1 ohm tie would put the kT/C
* of the hold capacitor back on the node. at 1e15 ohm a tie leaves the node to its own switch.
vtie1 tie1 VSS 0
vtie2 tie2 VSS 0
vtie3 tie3 VSS 0
rtie1 xcore.xsh1.hold tie1 1e15 noisy=0
rtie2 xcore.xsh2.hold tie2 1e15 noisy=0
rtie3 xcore.xsh3.hold tie3 1e15 noisy=0

.csparam supply={vdd}

.control
set num_threads=1

* each case: the hold-node noise from 3 MHz to 100 GHz with every device's share written to a file,
* then the band from 1 kHz to 3 MHz, which the memory cancels between sampling and reading

* write: s/h1 and s/h2 sample 20 uA from the bench, s/h3 samples its own bias, iref on parkp, column on parkc
foreach source ven0 ven1 ven3 ven4 ven6 ven12 ven14
  alter @$source[dc] = $&supply
end
alter @iwrite[dc] = 20e-6
op
let level = v(xcore.xsh1.hold)
alter @vtie1[dc] = $&level
let level = v(xcore.xsh2.hold)
alter @vtie2[dc] = $&level
destroy all

* i1: s/h1 samples the column, s/h2 parked on its written level
alter @iwrite[dc] = 0
foreach source ven3 ven4 ven14
  alter @$source[dc] = 0
end
foreach source ven5 ven13
  alter @$source[dc] = $&supply
end
alter @rtie2[resistance] = 1
op
let id = abs(@m.xcore.xsh1.xm1.msky130_fd_pr__nfet_01v8[id]) * 1e6
echo input_id_ua = $&id
noise v(xcore.xsh1.hold) iin dec 40 3meg 100g 1
let total = onoise_total * 1e6
echo input_hold_uv = $&total
print all > input.noise
destroy all
noise v(xcore.xsh1.hold) iin dec 20 1k 3meg
let total = onoise_total * 1e6
echo input_low_uv = $&total
destroy all

* sj: s/h1 and s/h2 held on bus, s/h3 samples their 20 uA
foreach source ven0 ven5 ven13
  alter @$source[dc] = 0
end
foreach source ven4 ven7 ven14
  alter @$source[dc] = $&supply
end
alter @rtie1[resistance] = 1
op
let id = abs(@m.xcore.xsh3.xm1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
echo sample3_id_ua = $&id
let id = abs(@m.xcore.xsh1.xm1.msky130_fd_pr__nfet_01v8[id]) * 1e6
echo held1_id_ua = $&id
let gm = @m.xcore.xsh1.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e6
echo held1_gm_us = $&gm
noise v(xcore.xsh3.hold) iin dec 40 3meg 100g 1
let total = onoise_total * 1e6
echo sample3_hold_uv = $&total
print all > sample3.noise
destroy all
noise v(xcore.xsh3.hold) iin dec 20 1k 3meg
let total = onoise_total * 1e6
echo sample3_low_uv = $&total
destroy all

* write: s/h3 samples 20 uA taken from bus by the bench, s/h1 and s/h2 parked on their levels
foreach source ven1 ven4
  alter @$source[dc] = 0
end
foreach source ven2 ven5
  alter @$source[dc] = $&supply
end
alter @iwrite[dc] = -20e-6
op
let level = v(xcore.xsh3.hold)
alter @vtie3[dc] = $&level
destroy all

* aj with bj = 1: s/h3 held on bus, iref on bus, s/h1 samples the 10 uA left
alter @iwrite[dc] = 0
foreach source ven2 ven6 ven12
  alter @$source[dc] = 0
end
foreach source ven0 ven1 ven10
  alter @$source[dc] = $&supply
end
alter @rtie1[resistance] = 1e15
alter @rtie3[resistance] = 1
op
let id = abs(@m.xcore.xsh1.xm1.msky130_fd_pr__nfet_01v8[id]) * 1e6
echo sample1_id_ua = $&id
let id = abs(@m.xcore.xsh3.xm1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
echo held3_id_ua = $&id
let gm = @m.xcore.xsh3.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
echo held3_gm_us = $&gm
noise v(xcore.xsh1.hold) iin dec 40 3meg 100g 1
let total = onoise_total * 1e6
echo sample1_hold_uv = $&total
print all > sample1.noise
destroy all
noise v(xcore.xsh1.hold) iin dec 20 1k 3meg
let total = onoise_total * 1e6
echo sample1_low_uv = $&total
.endc
.end
