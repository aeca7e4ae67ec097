.subckt cmp CMP VDD VSS STROBE Q RST RSTB PARK

* transimpedance stage and its zero-current replica, both held in reset by RST until the steering has settled
xbias pbias VDD VSS cmp_bias
xtia CMP CMP out pbias VDD VSS RST RSTB cmp_tia
xreplica rin rin ref pbias VDD VSS RST RSTB cmp_tia
* the replica input carries the load that S/H3's output and the mirror's put on CMP in the compare phase, so
* that both stages leave reset and recover from the latch kick alike. At 45 fF the nominal trip sat 10 nA
* below zero in place
xcr rin VSS sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9 $ about 125 fF, the drawn core's and mirror's load on CMP

* park node for the iref mirror, a copy of the stage's load into a diode copy of its input device, so that
* the parked mirror, taking 10 uA, waits 40 to 100 mV below CMP's level. The stage's 10.9 uA at ss_cold
* leaves the diode 0.9 uA there. A load half as wide again put the node 3.5 mV above CMP at ff_hot and
* moved the trip there from -5.5 to -11.4 nA
xparkl PARK pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as the stage's load, 16 uA at tt
xparkd PARK PARK VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the stage's input device

* strobe buffer
xmsn strobeb STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the load on STROBE low
xmsp strobeb STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice xmsn for equal edges
xmkn clk strobeb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the latch tail and its reset devices
xmkp clk strobeb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice xmkn

* strongarm latch, evaluates while STROBE is high
* the input pair is nfet_01v8_lvt, whose threshold mismatch is half that of pfet_01v8_lvt, so the latch adds less offset at the same kickback
xmt tail clk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ tail, a decision within a few ns at ss_cold
xm1 da ref tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ lvt for overdrive at a 0.7 V input, area for offset, W16 kicked the stage too hard at ss_cold
xm2 db out tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ matched to xm1
xm3 la lb da VSS sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ l above minimum for matching, l 0.7 moved the mean offset by -6 nA
xm4 lb la db VSS sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ matched to xm3
xm5 la lb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ as xm3
xm6 lb la VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ matched to xm5
xmra la clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26          $ small, precharges the latch nodes between strobes
xmrb lb clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26          $ as xmra
xmrc da clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26          $ as xmra
xmrd db clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26          $ as xmra

* latch output buffers
* two inverters a side keep sa and sb high while the latch is precharged, which holds the nand latch
xmian lai la VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least size, isolates the latch nodes from the sr latch
xmiap lai la VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos width for equal edges
xmibn lbi lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmian
xmibp lbi lb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmiap
xmjan sa lai VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmian
xmjap sa lai VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmiap
xmjbn sb lbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmian
xmjbp sb lbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmiap

* nand sr latch
xmq1 qi sa VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sr latch devices, small, driven only by the buffer inverters
xmq2 qi qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmq1
xmq3 qi sa nq VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmq1
xmq4 nq qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmq1
xmb1 qb sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmq1
xmb2 qb qi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmq1
xmb3 qb sb nqb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmq1
xmb4 nqb qi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmq1

* output buffer
xmo1n qn qi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least size, first buffer stage
xmo1p qn qi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos width
xmo2n Q qn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ drives a bridge input and a kit cell
xmo2p Q qn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos width
* balances the load on qb against qi
xmo3n qbl qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmo1n
xmo3p qbl qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmo1p

.ends

.subckt cmp_bias PBIAS VDD VSS
xrb PBIAS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=296                                     $ 4 uA at tt
xmpb PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ lvt keeps the bias alive at 1.62 V
.ends

.subckt cmp_tia GATE FB OUT PBIAS VDD VSS RST RSTB
xmpl OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ 16 uA load, four times the bias, fast enough to recover from the steering kick within the phase
xmin OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ vgs near 0.7 V at 16 uA sets the trip point, short because a longer gate on CMP slows recovery
xrf OUT FB VSS sky130_fd_pr__res_high_po w=0.35 l=1077                                       $ 1 MOhm sets the transimpedance near zero, short because its own capacitance slows recovery
xmcn VDD OUT FB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ sources current into CMP when OUT rises, narrow for little OUT to CMP capacitance
xmcp FB FB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ sinks from CMP when OUT falls, holds CMP within 0.1 V at 12 uA, W5 let the stage overshoot after the steering kick

* reset switch across the feedback resistor
* the steering joins CMP to nodes up to 0.8 V away, and through 1 MOhm the stage takes longer than the half
* phase to clear that charge. Shorted, the stage is a diode of about 4 kOhm that clears it within a few ns
xrn OUT RST FB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least size, little charge left on release
xrp OUT RSTB FB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least size, its charge partly cancels xrn's
.ends
