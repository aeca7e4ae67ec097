* unit rule: pfet_01v8_lvt W = 8 L = 2 under VBP, with a pfet_01v8_lvt W = 8 L = 2 cascode
* under VBPC, carries 2 uA (0.25 uA per um of width). nfet_01v8 W = 4 L = 2
* under VBN, with an nfet_01v8 W = 4 L = 2 cascode under VBNC, carries 2 uA (0.5 uA per um).
* every branch hangs off the IBIAS diode, so there is no loop and no start-up state.

.subckt bias IBIAS VDD VSS VBP VBPC VBN VBNC

* input diode
xpin IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ five units for the 10 uA leg
rstrap IBIAS VBP sky130_fd_pr__res_generic_m1 w=0.5 l=2 $ metal strap joining the two pins

* vbn
xpn VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
xnn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit

* vbnc
xpnc VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
xnnc VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ puts the unit nmos near 0.2 V drain-source at every corner

* vbpc
xppc VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W=1 left the cascodes under VBPC in triode at ff_hot, where PARKP and BUS sit about 0.4 V below VDD
xnpcc npc VBNC VBPC VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit cascode
xnpc npc VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit

* decoupling
* every output swing of s/h3 kicks vbn and vbnc through its sinks, and the kick recovered over 20 to 40 ns
* through the unit diodes, so the sample and the read saw different sink currents
xdecap_vbn VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ about 2 pF, holds the kick to a few uV
xdecap_vbnc VBNC VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ about 0.9 pF
.ends
