.subckt mem_n BUS PARKP VDD VSS VBP VBPC S SB O OB P PB

* memory transistor and hold capacitor
xm1 drain hold VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ long, so its gate adds to the hold capacitance and its drain resistance is high
xch hold VSS sky130_fd_pr__cap_mim_m3_1 W=13 L=13 $ with the gate of xm1 about 0.44 pF, so the drawn switch coupling still leaves 100 MOhm at ss_cold

* regulated cascode
xm2 out gate2 drain VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide for a low saturation voltage above the drain at 0.6 V
xm3 gate2 drain VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 0.5 uA holds the drain near 0.45 V at ss_cold
xm3l gate2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA by the bias unit rule
xcc gate2 VSS sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 $ makes gate2 the dominant pole of the cascode loop, below the drain pole, which falls with the current of xm2 at zero held current

* bias sources
xja source VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ one unit at four times the length, 2 uA into the output, long because little headroom is left across it with the output at 1.2 V at ss_cold
xjac out VBPC source VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ wide, so its low source-gate voltage keeps xja saturated at ss_cold under the raised VBPC. Short, so the source node settles fast when the held output steps up close to it at ff_hot
xjb drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ three units, 6 uA into the regulated drain

* gate switch and dummies
xsn out S hold VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the least lvt width, so its dummy can be drawn
xsp out SB hold VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ no wider than xsn, because a wider pmos half leaves a residue after its dummy that grows at ff_hot
xdn hold SB hold VSS sky130_fd_pr__nfet_01v8_lvt W=0.44 L=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ tuned with xdp against the kit-cell drive, where SB rises about 0.1 ns before S falls
xdp hold S hold VDD sky130_fd_pr__pfet_01v8_lvt W=0.545 L=0.35 ad=0.158 as=0.158 pd=1.67 ps=1.67 $ 0.65 of xsp, sets the hold step at tt and ff_hot while xdn sets it at ss_cold

* steering to bus and park
xon out O BUS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt against the dead zone at ss_cold, 50 mV drop at 10 uA
xop out OB BUS VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt against the dead zone at ss_cold
xpn out P PARKP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xon
xpp out PB PARKP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xop
.ends
