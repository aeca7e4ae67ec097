.subckt mem_p BUS CMP PARKN VDD VSS VBN VBNC S SB OX OXB OC OCB P PB

* memory transistor and hold capacitor
xm1 drain hold VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt keeps bus in the sampling phase above the nmos floor at ss_cold, narrow enough to hold gm near 0.2 mS at 28 uA
xch hold VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ hold capacitor against vdd, the source of xm1
cwire hold out 10a $ wire-load estimate, hold node to output

* regulated cascode
xm2 out gate2 drain VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for a low saturation voltage, lvt so gate2 stays clear of the load
xm3 gate2 drain VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near 0.2 V source-gate at ff_hot at 1 uA, so xm1 stays saturated at 28 uA
xm3l gate2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA by the bias unit rule

* bias sinks
xja source VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 2 uA from the output keeps xm2 on at zero output
xjac out VBNC source VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long unit cascode for the output resistance
xjb drain VBN VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three units, 6 uA from the regulated drain

* gate switch and half-size dummy
xsn out S hold VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the least lvt width so the dummy can be half
xsp out SB hold VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos width, so the residual charges of the pair cancel at tt
xdn hold SB hold VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of xsn
xdp hold S hold VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of xsp

* steering to bus, comparator and park
xoxn out OX BUS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt against the dead zone at ss_cold
xoxp out OXB BUS VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries up to 28 uA
xocn out OC CMP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xoxn
xocp out OCB CMP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xoxp
xpn out P PARKN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xoxn
xpp out PB PARKN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xoxp
.ends
