.subckt mem_p BUS CMP PARKN VDD VSS VBN VBNC S SB OX OXB OC OCB P PB

* memory transistor and hold capacitor
xm1 drain hold VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt keeps bus above the nmos floor at ss_cold, wide enough to stay near saturation at 30 uA under the shift at ff_hot
xch hold VDD sky130_fd_pr__cap_mim_m3_1 W=13 L=13 $ small enough for tau under 4.5 ns at the lowest current; with the drawn switch coupling it leaves rout short of 100 MOhm at ss_cold

* regulated cascode
* the amplifier xm4 senses the drain through the follower xm3, because the vsg of a pmos amplifier alone moves too far over the corners and left xm1 in triode at ff_hot
xm2 out gate2 drain VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for headroom at vdd-0.6 V and 22 uA, no wider so its gate keeps the loop fast
xm3 VDD drain shift VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level shift, narrow so its gate-source voltage makes up for xm4 at 4 uA. At 4/1 the drain fell far enough that xm2 left saturation at ss_cold
xm3s shift VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA by the bias unit rule
xm4 gate2 shift VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ standard vt, so the shift is the difference of an nmos and a pmos threshold. At 10/1 the drawn core settled worse at tt
xm4c gate2 VBNC load VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascoded load for loop gain
xm4l load VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA, four units. At 2 uA the drawn core rang through the 50 ns sampling phase, and at 8 uA it rang in hold

* bias sinks
xja source VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit at twice the length, 2 uA from the output
xjac out VBNC source VSS sky130_fd_pr__nfet_01v8 W=12 L=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ saturated at vdd-1.2 V at ss_cold. Its gate is the main load on vbnc, which every output swing kicks, so it is kept small
xjb drain VBN VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three units, 6 uA from the regulated drain

* gate switch and half-size dummy
* the nmos pair is twice as wide as in mem_n, because this hold node sits 0.5 to 0.8 V below vdd, where the pmos channel charge would otherwise dominate
xsn out S hold VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets the charge balance with xsp
xsp out SB hold VDD sky130_fd_pr__pfet_01v8_lvt W=0.96 L=0.35 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ narrow so the hold step stays small at ff_hot, where the hold node is nearest vdd
xdn hold SB hold VSS sky130_fd_pr__nfet_01v8_lvt W=0.865 L=0.15 ad=0.25085 as=0.25085 pd=2.31 ps=2.31 $ just over half of xsn, tuned against the kit-cell drive
xdp hold S hold VDD sky130_fd_pr__pfet_01v8_lvt W=0.48 L=0.35 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 $ half of xsp

* steering to bus, comparator and park
xoxn out OX BUS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, its drop at 28 uA eats the headroom of xm2
xoxp out OXB BUS VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xoxn
xocn out OC CMP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt against the dead zone at ss_cold
xocp out OCB CMP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xocn
xpn out P PARKN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xocn
xpp out PB PARKN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xocn
.ends
