.subckt iref IREF BUS CMP PARKP IBIAS VDD VSS RX RXB RC RCB RD RDB

* input leg
* the drop across xrc lifts the cascode gates above the mirror gate so that xm1 stays saturated
xrc IREF g VSS sky130_fd_pr__res_high_po w=0.35 l=8                                            $ about 8 kOhm, 80 mV at 10 uA
xm1 x1 g VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58              $ 160 um2 for matching, vdsat keeps 0.6 V compliance
xm3 g IREF x1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ lvt cascode, low vgs for a wide swing

* output leg
xm2 x2 g VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58              $ matched to xm1
xm4 out IREF x2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ matched to xm3

* bias generator leg
xm5 x5 g VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xm1, 10 uA for the bias generator
xm6 IBIAS IREF x5 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm3

* steering to BUS, CMP and PARKP
xsxn out RX BUS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ lvt pair conducts at mid-rail at 1.62 V
xsxp out RXB BUS VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lvt, l at its least for the lvt pmos
xscn out RC CMP VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsxn
xscp out RCB CMP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsxp
xsdn out RD PARKP VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsxn
xsdp out RDB PARKP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsxp

.ends
