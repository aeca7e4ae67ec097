haicur nmos memory loop gain
.option num_threads=1
.include "cells/core.spice"

* supply and bias
vvdd VDD VSS {vdd}
vvss VSS 0 0
ibias IBIAS VSS 10u
rbias IBIAS VSS 1g
xbias IBIAS VDD VSS VBP VBPC VBN VBNC bias

* column, parked throughout
iin VSS IIN 5u
rin IIN VSS 200meg
cin IIN VSS 1p

* core and park loads
xcore BUS CMP PARKP PARKN VDD VSS VBP VBPC VBN VBNC S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B core
xpark IIN BUS PARKC PARKN PARKP VBP VBPC VBN VBNC VDD VSS IN INB PK PKB park
cwire_bus BUS VSS 30f
cwire_cmp CMP VSS 15f
vcmp CMP VSS 0.9

* sampling current from the bus
isample VSS BUS 5u
rsource BUS VSS 1g

* switch drives
.param sel1=1 sel2=0 sel3=0
vdrv_s1 drv_s1 VSS {vdd*(1-sel1)}
rdrv_s1 drv_s1 S1 500
cwire_s1 S1 VSS 10f
vdrv_s1b drv_s1b VSS {vdd*sel1}
rdrv_s1b drv_s1b S1B 500
cwire_s1b S1B VSS 10f
vdrv_o1 drv_o1 VSS {vdd*sel1}
rdrv_o1 drv_o1 O1 500
cwire_o1 O1 VSS 10f
vdrv_o1b drv_o1b VSS {vdd*(1-sel1)}
rdrv_o1b drv_o1b O1B 500
cwire_o1b O1B VSS 10f
vdrv_p1 drv_p1 VSS {vdd*(1-sel1)}
rdrv_p1 drv_p1 P1 500
cwire_p1 P1 VSS 10f
vdrv_p1b drv_p1b VSS {vdd*sel1}
rdrv_p1b drv_p1b P1B 500
cwire_p1b P1B VSS 10f

vdrv_s2 drv_s2 VSS {vdd*(1-sel2)}
rdrv_s2 drv_s2 S2 500
cwire_s2 S2 VSS 10f
vdrv_s2b drv_s2b VSS {vdd*sel2}
rdrv_s2b drv_s2b S2B 500
cwire_s2b S2B VSS 10f
vdrv_o2 drv_o2 VSS {vdd*sel2}
rdrv_o2 drv_o2 O2 500
cwire_o2 O2 VSS 10f
vdrv_o2b drv_o2b VSS {vdd*(1-sel2)}
rdrv_o2b drv_o2b O2B 500
cwire_o2b O2B VSS 10f
vdrv_p2 drv_p2 VSS {vdd*(1-sel2)}
rdrv_p2 drv_p2 P2 500
cwire_p2 P2 VSS 10f
vdrv_p2b drv_p2b VSS {vdd*sel2}
rdrv_p2b drv_p2b P2B 500
cwire_p2b P2B VSS 10f

vdrv_s3 drv_s3 VSS {vdd*(1-sel3)}
rdrv_s3 drv_s3 S3 500
cwire_s3 S3 VSS 10f
vdrv_s3b drv_s3b VSS {vdd*sel3}
rdrv_s3b drv_s3b S3B 500
cwire_s3b S3B VSS 10f
vdrv_ox drv_ox VSS {vdd*sel3}
rdrv_ox drv_ox OX 500
cwire_ox OX VSS 10f
vdrv_oxb drv_oxb VSS {vdd*(1-sel3)}
rdrv_oxb drv_oxb OXB 500
cwire_oxb OXB VSS 10f
vdrv_oc drv_oc VSS 0
rdrv_oc drv_oc OC 500
cwire_oc OC VSS 10f
vdrv_ocb drv_ocb VSS {vdd}
rdrv_ocb drv_ocb OCB 500
cwire_ocb OCB VSS 10f
vdrv_p3 drv_p3 VSS {vdd*(1-sel3)}
rdrv_p3 drv_p3 P3 500
cwire_p3 P3 VSS 10f
vdrv_p3b drv_p3b VSS {vdd*sel3}
rdrv_p3b drv_p3b P3B 500
cwire_p3b P3B VSS 10f

vdrv_in drv_in VSS 0
rdrv_in drv_in IN 500
cwire_in IN VSS 10f
vdrv_inb drv_inb VSS {vdd}
rdrv_inb drv_inb INB 500
cwire_inb INB VSS 10f
vdrv_pk drv_pk VSS {vdd}
rdrv_pk drv_pk PK 500
cwire_pk PK VSS 10f
vdrv_pkb drv_pkb VSS 0
rdrv_pkb drv_pkb PKB 500
cwire_pkb PKB VSS 10f


* sampling loop break
* the gate switch of the memory under test is held open and an identical pair closes the loop from the
* bench, because the loop never leaves the cell; the break sits between that pair and the hold node
vdrv_sr drv_sr VSS {vdd}
rdrv_sr drv_sr sr 500
cwire_sr sr VSS 10f
vdrv_srb drv_srb VSS 0
rdrv_srb drv_srb srb 500
cwire_srb srb VSS 10f
xsrn xcore.xsh1.out sr returned VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsrp xcore.xsh1.out srb returned VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* double injection, voltage in series and current into the returned node
vinject returned xcore.xsh1.hold dc 0 ac 1
iinject VSS returned dc 0 ac 0

.control
ac dec 40 1k 100g
let vforward = v(xcore.xsh1.hold)
let vreturn = v(returned)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 100g
let iforward = i(vinject)
let tv = -ac1.vreturn / ac1.vforward
let ti = (1 - iforward) / iforward
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain = db(loop)
let phase = cph(loop) * 180 / pi
meas ac fcross when gain=0 fall=1
if gain[0] gt 0
  meas ac pcross find phase at=fcross
  let sample_pm_deg = 180 + pcross
  echo sample_pm_deg = $&sample_pm_deg
  let dc_gain_db = gain[0]
  echo sample_dc_gain_db = $&dc_gain_db
  echo sample_cross_hz = $&fcross
end
.endc
.end
