haicur doubling bench, s/h3 holding twice the input
.param iin=5u
.option num_threads=1
.include "cells/core.spice"

* supply and bias
vvdd VDD VSS {vdd}
vvss VSS 0 0
ibias IBIAS VSS 10u
rbias IBIAS VSS 1g
xbias IBIAS VDD VSS VBP VBPC VBN VBNC bias

* column source, opposite extreme written first
iin VSS IIN pwl(0 {10u-iin} 160n {10u-iin} 161n {iin})
rin IIN VSS 1g
cin IIN VSS 50f

* core, park loads and measuring source
xcore BUS CMP PARKP PARKN VDD VSS VBP VBPC VBN VBNC S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B core
xpark IIN BUS PARKC PARKN PARKP VBP VBPC VBN VBNC VDD VSS IN INB PK PKB park
cwire_bus BUS VSS 30f
cwire_cmp CMP VSS 15f
vcmp CMP VSS 0.9

* switch drives, typed out by scripts/doubling_drives.tcl
vdrv_s1 drv_s1 VSS pwl(0n {vdd} 50n {vdd} 50.5n 0 200.5n 0 201n {vdd} 250n {vdd} 250.5n 0)
rdrv_s1 drv_s1 S1 500
cwire_s1 S1 VSS 10f
vdrv_s1b drv_s1b VSS pwl(0n 0 50n 0 50.5n {vdd} 200.5n {vdd} 201n 0 250n 0 250.5n {vdd})
rdrv_s1b drv_s1b S1B 500
cwire_s1b S1B VSS 10f
vdrv_o1 drv_o1 VSS pwl(0n {vdd} 52n {vdd} 52.5n 0 101n 0 101.5n {vdd} 152n {vdd} 152.5n 0 201n 0 201.5n {vdd} 252n {vdd} 252.5n 0 301n 0 301.5n {vdd} 352n {vdd} 352.5n 0)
rdrv_o1 drv_o1 O1 500
cwire_o1 O1 VSS 10f
vdrv_o1b drv_o1b VSS pwl(0n 0 52n 0 52.5n {vdd} 101n {vdd} 101.5n 0 152n 0 152.5n {vdd} 201n {vdd} 201.5n 0 252n 0 252.5n {vdd} 301n {vdd} 301.5n 0 352n 0 352.5n {vdd})
rdrv_o1b drv_o1b O1B 500
cwire_o1b O1B VSS 10f
vdrv_p1 drv_p1 VSS pwl(0n 0 51n 0 51.5n {vdd} 102n {vdd} 102.5n 0 151n 0 151.5n {vdd} 202n {vdd} 202.5n 0 251n 0 251.5n {vdd} 302n {vdd} 302.5n 0 351n 0 351.5n {vdd})
rdrv_p1 drv_p1 P1 500
cwire_p1 P1 VSS 10f
vdrv_p1b drv_p1b VSS pwl(0n {vdd} 51n {vdd} 51.5n 0 102n 0 102.5n {vdd} 151n {vdd} 151.5n 0 202n 0 202.5n {vdd} 251n {vdd} 251.5n 0 302n 0 302.5n {vdd} 351n {vdd} 351.5n 0)
rdrv_p1b drv_p1b P1B 500
cwire_p1b P1B VSS 10f
vdrv_s2 drv_s2 VSS pwl(0n 0 50.5n 0 51n {vdd} 100n {vdd} 100.5n 0 250.5n 0 251n {vdd} 300n {vdd} 300.5n 0)
rdrv_s2 drv_s2 S2 500
cwire_s2 S2 VSS 10f
vdrv_s2b drv_s2b VSS pwl(0n {vdd} 50.5n {vdd} 51n 0 100n 0 100.5n {vdd} 250.5n {vdd} 251n 0 300n 0 300.5n {vdd})
rdrv_s2b drv_s2b S2B 500
cwire_s2b S2B VSS 10f
vdrv_o2 drv_o2 VSS pwl(0n 0 51n 0 51.5n {vdd} 152n {vdd} 152.5n 0 251n 0 251.5n {vdd} 352n {vdd} 352.5n 0)
rdrv_o2 drv_o2 O2 500
cwire_o2 O2 VSS 10f
vdrv_o2b drv_o2b VSS pwl(0n {vdd} 51n {vdd} 51.5n 0 152n 0 152.5n {vdd} 251n {vdd} 251.5n 0 352n 0 352.5n {vdd})
rdrv_o2b drv_o2b O2B 500
cwire_o2b O2B VSS 10f
vdrv_p2 drv_p2 VSS pwl(0n {vdd} 52n {vdd} 52.5n 0 151n 0 151.5n {vdd} 252n {vdd} 252.5n 0 351n 0 351.5n {vdd})
rdrv_p2 drv_p2 P2 500
cwire_p2 P2 VSS 10f
vdrv_p2b drv_p2b VSS pwl(0n 0 52n 0 52.5n {vdd} 151n {vdd} 151.5n 0 252n 0 252.5n {vdd} 351n {vdd} 351.5n 0)
rdrv_p2b drv_p2b P2B 500
cwire_p2b P2B VSS 10f
vdrv_s3 drv_s3 VSS pwl(0n 0 100.5n 0 101n {vdd} 150n {vdd} 150.5n 0 300.5n 0 301n {vdd} 350n {vdd} 350.5n 0)
rdrv_s3 drv_s3 S3 500
cwire_s3 S3 VSS 10f
vdrv_s3b drv_s3b VSS pwl(0n {vdd} 100.5n {vdd} 101n 0 150n 0 150.5n {vdd} 300.5n {vdd} 301n 0 350n 0 350.5n {vdd})
rdrv_s3b drv_s3b S3B 500
cwire_s3b S3B VSS 10f
vdrv_ox drv_ox VSS pwl(0n 0 101n 0 101.5n {vdd} 152n {vdd} 152.5n 0 301n 0 301.5n {vdd} 352n {vdd} 352.5n 0)
rdrv_ox drv_ox OX 500
cwire_ox OX VSS 10f
vdrv_oxb drv_oxb VSS pwl(0n {vdd} 101n {vdd} 101.5n 0 152n 0 152.5n {vdd} 301n {vdd} 301.5n 0 352n 0 352.5n {vdd})
rdrv_oxb drv_oxb OXB 500
cwire_oxb OXB VSS 10f
vdrv_oc drv_oc VSS pwl(0n 0 151n 0 151.5n {vdd} 202n {vdd} 202.5n 0 351n 0 351.5n {vdd})
rdrv_oc drv_oc OC 500
cwire_oc OC VSS 10f
vdrv_ocb drv_ocb VSS pwl(0n {vdd} 151n {vdd} 151.5n 0 202n 0 202.5n {vdd} 351n {vdd} 351.5n 0)
rdrv_ocb drv_ocb OCB 500
cwire_ocb OCB VSS 10f
vdrv_p3 drv_p3 VSS pwl(0n {vdd} 102n {vdd} 102.5n 0 201n 0 201.5n {vdd} 302n {vdd} 302.5n 0)
rdrv_p3 drv_p3 P3 500
cwire_p3 P3 VSS 10f
vdrv_p3b drv_p3b VSS pwl(0n 0 102n 0 102.5n {vdd} 201n {vdd} 201.5n 0 302n 0 302.5n {vdd})
rdrv_p3b drv_p3b P3B 500
cwire_p3b P3B VSS 10f
vdrv_in drv_in VSS pwl(0n {vdd} 102n {vdd} 102.5n 0 201n 0 201.5n {vdd} 302n {vdd} 302.5n 0)
rdrv_in drv_in IN 500
cwire_in IN VSS 10f
vdrv_inb drv_inb VSS pwl(0n 0 102n 0 102.5n {vdd} 201n {vdd} 201.5n 0 302n 0 302.5n {vdd})
rdrv_inb drv_inb INB 500
cwire_inb INB VSS 10f
vdrv_pk drv_pk VSS pwl(0n 0 101n 0 101.5n {vdd} 202n {vdd} 202.5n 0 301n 0 301.5n {vdd})
rdrv_pk drv_pk PK 500
cwire_pk PK VSS 10f
vdrv_pkb drv_pkb VSS pwl(0n {vdd} 101n {vdd} 101.5n 0 202n 0 202.5n {vdd} 301n {vdd} 301.5n 0)
rdrv_pkb drv_pkb PKB 500
cwire_pkb PKB VSS 10f

.save v(BUS) i(vcmp)
.save @m.xcore.xsh1.xsn.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xcore.xsh1.xsp.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xsh2.xsn.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xcore.xsh2.xsp.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xsh3.xsn.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xcore.xsh3.xsp.msky130_fd_pr__pfet_01v8_lvt[gds]
.tran 0.1n 400n

* held output of the second pass, after the move to cmp has settled
.meas tran iout avg i(vcmp) from=380n to=398n
.meas tran error_na param='abs(iout - 2 * iin) * 1e9'

* bus in the sampling phase of s/h3 and while s/h1 samples
.meas tran bus_s_v find v(bus) at=345n
.meas tran bus_a_v find v(bus) at=245n

* gate switch on-resistance at mid-phase
.meas tran gn1 find @m.xcore.xsh1.xsn.msky130_fd_pr__nfet_01v8_lvt[gds] at=225n
.meas tran gp1 find @m.xcore.xsh1.xsp.msky130_fd_pr__pfet_01v8_lvt[gds] at=225n
.meas tran gn2 find @m.xcore.xsh2.xsn.msky130_fd_pr__nfet_01v8_lvt[gds] at=275n
.meas tran gp2 find @m.xcore.xsh2.xsp.msky130_fd_pr__pfet_01v8_lvt[gds] at=275n
.meas tran gn3 find @m.xcore.xsh3.xsn.msky130_fd_pr__nfet_01v8_lvt[gds] at=325n
.meas tran gp3 find @m.xcore.xsh3.xsp.msky130_fd_pr__pfet_01v8_lvt[gds] at=325n
.meas tran ron_s1_ohm param='1 / (gn1 + gp1)'
.meas tran ron_s2_ohm param='1 / (gn2 + gp2)'
.meas tran ron_s3_ohm param='1 / (gn3 + gp3)'
.end
