
.subckt iref IREF BUS CMP PARK IBIAS VDD VSS RX RXB RC RCB RD RDB

* input leg
* the drop across xrc lifts the cascode gates above the mirror gate so that the stacks stay saturated
* each matched device is a series stack of separate instances, tapered toward its drain. In a stack the
* drain-side instance sets most of the current (0.17 of 0.47 % per mV of gate offset at tt), so it gets most
* of the area. Area in proportion to each instance's share gives the least spread for the total.
xrc IREF g VSS sky130_fd_pr__res_high_po w=0.35 l=4                                              $ about 5 kOhm, 50 mV at 10 uA
xm1a x1 g n1a VSS sky130_fd_pr__nfet_01v8 w=66 l=20 ad=19.14 as=19.14 pd=132.58 ps=132.58        $ 3,520 um2 per stack for 0.14 % at 3 sigma, l near the bin's 20.2 um limit
xm1b n1a g n1b VSS sky130_fd_pr__nfet_01v8 w=44 l=20 ad=12.76 as=12.76 pd=88.58 ps=88.58        $ taper
xm1c n1b g n1c VSS sky130_fd_pr__nfet_01v8 w=33 l=20 ad=9.57 as=9.57 pd=66.58 ps=66.58          $ taper
xm1d n1c g VSS VSS sky130_fd_pr__nfet_01v8 w=33 l=20 ad=9.57 as=9.57 pd=66.58 ps=66.58           $ taper
xm3 g IREF x1 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58         $ wide lvt cascode, low vgs leaves the stack its saturation

* output leg
xm2a x2 g n2a VSS sky130_fd_pr__nfet_01v8 w=66 l=20 ad=19.14 as=19.14 pd=132.58 ps=132.58        $ matched to xm1a
xm2b n2a g n2b VSS sky130_fd_pr__nfet_01v8 w=44 l=20 ad=12.76 as=12.76 pd=88.58 ps=88.58        $ matched to xm1b
xm2c n2b g n2c VSS sky130_fd_pr__nfet_01v8 w=33 l=20 ad=9.57 as=9.57 pd=66.58 ps=66.58          $ matched to xm1c
xm2d n2c g VSS VSS sky130_fd_pr__nfet_01v8 w=33 l=20 ad=9.57 as=9.57 pd=66.58 ps=66.58           $ matched to xm1d
xm4 out IREF x2 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58       $ matched to xm3

* bias generator leg
* a half-scale copy of the stack, so that IBIAS tracks IREF over the corners without matching it
xm5a x5 g n5a VSS sky130_fd_pr__nfet_01v8 w=33 l=9.9 ad=9.57 as=9.57 pd=66.58 ps=66.58           $ half of xm1a, l trimmed for 10 uA
xm5b n5a g n5b VSS sky130_fd_pr__nfet_01v8 w=22 l=9.9 ad=6.38 as=6.38 pd=44.58 ps=44.58          $ half of xm1b
xm5c n5b g n5c VSS sky130_fd_pr__nfet_01v8 w=16.5 l=9.9 ad=4.785 as=4.785 pd=33.58 ps=33.58      $ half of xm1c
xm5d n5c g VSS VSS sky130_fd_pr__nfet_01v8 w=16.5 l=9.9 ad=4.785 as=4.785 pd=33.58 ps=33.58      $ half of xm1d
xm6 IBIAS IREF x5 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58     $ as xm3

* steering to BUS, CMP and the park node
xsxn out RX BUS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ lvt pair conducts at mid-rail at 1.62 V
xsxp out RXB BUS VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lvt, l at its least for the lvt pmos
xscn out RC CMP VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsxn
xscp out RCB CMP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsxp
xsdn out RD PARK VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsxn
xsdp out RDB PARK VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsxp

.ends
