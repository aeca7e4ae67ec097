haicur held-current noise estimate of each memory from .noise, sampling at the top current
.param iin=10u sample3=0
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

* input: sourced into bus for s/h1, sunk from it at twice the level for s/h3
iin VSS IIN dc {sample3 ? -2 * iin : iin} ac 1
rin IIN VSS 1g
cin IIN VSS 50f

xcore BUS CMP PARKP PARKN VDD VSS VBP VBPC VBN VBNC S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B core
xpark IIN BUS PARKC PARKN PARKP VBP VBPC VBN VBNC VDD VSS IN INB PK PKB park
cwire_bus BUS VSS 30f
cwire_cmp CMP VSS 15f
vcmp CMP VSS 0.9

xdrivers en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 VDD VSS
+ S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B
+ RX RXB RC RCB RD RDB IN INB PK PKB STROBE drivers

* s/h1 samples the input from bus (I1), or s/h3 does while s/h1 and s/h2 sample from their park load
ven0 en0 VSS {vdd}
ven1 en1 VSS {vdd * (1 - sample3)}
ven2 en2 VSS {vdd * sample3}
ven3 en3 VSS {vdd * sample3}
ven4 en4 VSS 0
ven5 en5 VSS {vdd}
ven6 en6 VSS {vdd * sample3}
ven7 en7 VSS {vdd * sample3}
ven8 en8 VSS 0
ven9 en9 VSS {vdd * (1 - sample3)}
ven10 en10 VSS 0
ven11 en11 VSS 0
ven12 en12 VSS {vdd}
ven13 en13 VSS {vdd}
ven14 en14 VSS 0
ven15 en15 VSS 0

.control
set num_threads=1

* s/h1: hold-node noise in sampling, times the gm of its memory transistor once held
* shell variables carry each figure across the plots of the analyses
op
let gm = @m.xcore.xsh1.xm1.msky130_fd_pr__nfet_01v8[gm]
set gm1 = "$&gm"
noise v(xcore.xsh1.hold) iin dec 20 1k 100g
let hold = onoise_total
set hold1 = "$&hold"
destroy all

alterparam sample3 = 1
reset
op
let gm = @m.xcore.xsh3.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
set gm3 = "$&gm"
noise v(xcore.xsh3.hold) iin dec 20 1k 100g
let hold = onoise_total
set hold3 = "$&hold"

* input referred: each cycle adds the noise of s/h1, s/h2 and s/h3 to twice the residue, and
* cycle j is divided by 2^j at the input, so the variance sums to (2 sh1^2 + sh3^2) / 3
let hold1_uv = $hold1 * 1e6
let hold3_uv = $hold3 * 1e6
let gm1_us = $gm1 * 1e6
let gm3_us = $gm3 * 1e6
let sh1_na = $gm1 * $hold1 * 1e9
let sh3_na = $gm3 * $hold3 * 1e9
let input_na = sqrt((2 * sh1_na^2 + sh3_na^2) / 3)
echo hold1_uv = $&hold1_uv
echo gm1_us = $&gm1_us
echo sh1_na = $&sh1_na
echo hold3_uv = $&hold3_uv
echo gm3_us = $&gm3_us
echo sh3_na = $&sh3_na
echo input_na = $&input_na
.endc
.end
