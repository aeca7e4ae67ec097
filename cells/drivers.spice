.subckt drivers EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 VDD VSS
+ S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B
+ RX RXB RC RCB RD RDB IN INB PK PKB STROBE RST RSTB

* gate switches
* each opens as soon as its enable falls and closes one clkdlybuf4s50 after it rises, so a memory
* that stops sampling is isolated before the next one starts
xlate0 EN0 VSS VSS VDD VDD s1_late sky130_fd_sc_hd__clkdlybuf4s50_1 $ about 0.4 ns at tt from 8 devices
xnand0 EN0 s1_late VSS VSS VDD VDD S1B sky130_fd_sc_hd__nand2_1 $ drives SB, one dummy gate and 10 fF
xinv0 S1B VSS VSS VDD VDD S1 sky130_fd_sc_hd__inv_2 $ _2 keeps S within about 0.1 ns of SB
xlate3 EN3 VSS VSS VDD VDD s2_late sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xnand3 EN3 s2_late VSS VSS VDD VDD S2B sky130_fd_sc_hd__nand2_1 $ as in the first channel
xinv3 S2B VSS VSS VDD VDD S2 sky130_fd_sc_hd__inv_2 $ as in the first channel
xlate6 EN6 VSS VSS VDD VDD s3_late sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xnand6 EN6 s3_late VSS VSS VDD VDD S3B sky130_fd_sc_hd__nand2_1 $ as in the first channel
xinv6 S3B VSS VSS VDD VDD S3 sky130_fd_sc_hd__inv_2 $ as in the first channel

* steering switches
* each closes one clkdlybuf4s50 after its enable rises and opens three after it falls, so on any
* edge the switches that close do so before the others open and a held memory never floats
xfirst1 EN1 VSS VSS VDD VDD o1_1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ sets the close delay
xsecond1 o1_1 VSS VSS VDD VDD o1_2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ with the third, sets the open delay
xthird1 o1_2 VSS VSS VDD VDD o1_3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xnor1 o1_1 o1_3 VSS VSS VDD VDD O1B sky130_fd_sc_hd__nor2_1 $ drives B, one dummy gate and 10 fF
xinv1 O1B VSS VSS VDD VDD O1 sky130_fd_sc_hd__inv_2 $ _2 keeps the true drive close to B

xfirst2 EN2 VSS VSS VDD VDD p1_1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xsecond2 p1_1 VSS VSS VDD VDD p1_2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xthird2 p1_2 VSS VSS VDD VDD p1_3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xnor2 p1_1 p1_3 VSS VSS VDD VDD P1B sky130_fd_sc_hd__nor2_1 $ as in the first channel
xinv2 P1B VSS VSS VDD VDD P1 sky130_fd_sc_hd__inv_2 $ as in the first channel

xfirst4 EN4 VSS VSS VDD VDD o2_1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xsecond4 o2_1 VSS VSS VDD VDD o2_2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xthird4 o2_2 VSS VSS VDD VDD o2_3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xnor4 o2_1 o2_3 VSS VSS VDD VDD O2B sky130_fd_sc_hd__nor2_1 $ as in the first channel
xinv4 O2B VSS VSS VDD VDD O2 sky130_fd_sc_hd__inv_2 $ as in the first channel

xfirst5 EN5 VSS VSS VDD VDD p2_1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xsecond5 p2_1 VSS VSS VDD VDD p2_2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xthird5 p2_2 VSS VSS VDD VDD p2_3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xnor5 p2_1 p2_3 VSS VSS VDD VDD P2B sky130_fd_sc_hd__nor2_1 $ as in the first channel
xinv5 P2B VSS VSS VDD VDD P2 sky130_fd_sc_hd__inv_2 $ as in the first channel

xfirst7 EN7 VSS VSS VDD VDD ox_1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xsecond7 ox_1 VSS VSS VDD VDD ox_2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xthird7 ox_2 VSS VSS VDD VDD ox_3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xnor7 ox_1 ox_3 VSS VSS VDD VDD OXB sky130_fd_sc_hd__nor2_1 $ as in the first channel
xinv7 OXB VSS VSS VDD VDD OX sky130_fd_sc_hd__inv_2 $ as in the first channel

xfirst8 EN8 VSS VSS VDD VDD oc_1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xsecond8 oc_1 VSS VSS VDD VDD oc_2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xthird8 oc_2 VSS VSS VDD VDD oc_3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xnor8 oc_1 oc_3 VSS VSS VDD VDD OCB sky130_fd_sc_hd__nor2_1 $ as in the first channel
xinv8 OCB VSS VSS VDD VDD OC sky130_fd_sc_hd__inv_2 $ as in the first channel

xfirst9 EN9 VSS VSS VDD VDD p3_1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xsecond9 p3_1 VSS VSS VDD VDD p3_2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xthird9 p3_2 VSS VSS VDD VDD p3_3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xnor9 p3_1 p3_3 VSS VSS VDD VDD P3B sky130_fd_sc_hd__nor2_1 $ as in the first channel
xinv9 P3B VSS VSS VDD VDD P3 sky130_fd_sc_hd__inv_2 $ as in the first channel

xfirst10 EN10 VSS VSS VDD VDD rx_1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xsecond10 rx_1 VSS VSS VDD VDD rx_2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xthird10 rx_2 VSS VSS VDD VDD rx_3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xnor10 rx_1 rx_3 VSS VSS VDD VDD RXB sky130_fd_sc_hd__nor2_1 $ as in the first channel
xinv10 RXB VSS VSS VDD VDD RX sky130_fd_sc_hd__inv_2 $ as in the first channel

xfirst11 EN11 VSS VSS VDD VDD rc_1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xsecond11 rc_1 VSS VSS VDD VDD rc_2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xthird11 rc_2 VSS VSS VDD VDD rc_3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xnor11 rc_1 rc_3 VSS VSS VDD VDD RCB sky130_fd_sc_hd__nor2_1 $ as in the first channel
xinv11 RCB VSS VSS VDD VDD RC sky130_fd_sc_hd__inv_2 $ as in the first channel

xfirst12 EN12 VSS VSS VDD VDD rd_1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xsecond12 rd_1 VSS VSS VDD VDD rd_2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xthird12 rd_2 VSS VSS VDD VDD rd_3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xnor12 rd_1 rd_3 VSS VSS VDD VDD RDB sky130_fd_sc_hd__nor2_1 $ as in the first channel
xinv12 RDB VSS VSS VDD VDD RD sky130_fd_sc_hd__inv_2 $ as in the first channel

xfirst13 EN13 VSS VSS VDD VDD in_1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xsecond13 in_1 VSS VSS VDD VDD in_2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xthird13 in_2 VSS VSS VDD VDD in_3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xnor13 in_1 in_3 VSS VSS VDD VDD INB sky130_fd_sc_hd__nor2_1 $ as in the first channel
xinv13 INB VSS VSS VDD VDD IN sky130_fd_sc_hd__inv_2 $ as in the first channel

xfirst14 EN14 VSS VSS VDD VDD pk_1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xsecond14 pk_1 VSS VSS VDD VDD pk_2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xthird14 pk_2 VSS VSS VDD VDD pk_3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ as in the first channel
xnor14 pk_1 pk_3 VSS VSS VDD VDD PKB sky130_fd_sc_hd__nor2_1 $ as in the first channel
xinv14 PKB VSS VSS VDD VDD PK sky130_fd_sc_hd__inv_2 $ as in the first channel

* comparator reset and strobe
* the stage leaves reset one rc delay after the compare enable rises, and the strobe follows its enable
* through an equal rc delay, so the stage has the 25 ns from its release to the strobe that the half phase
* gives. A poly resistor into a mim capacitor takes 9.4, 13.4 and 7.1 ns at tt, ss_cold and ff_hot, where
* kit delay cells spread by 2.6 times, and twenty of them a side doubled the offset bench's run time
xreleaser EN8 release_rc VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ about 470 kOhm with its own capacitance
xreleasec release_rc VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 18 fF, long enough at ff_hot for the steering to settle
xreleaseb release_rc VSS VSS VDD VDD release sky130_fd_sc_hd__buf_1 $ squares the slow edge
xresetnand EN8 release VSS VSS VDD VDD RST sky130_fd_sc_hd__nand2_1 $ resets at once when the enable falls
xresetinv RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_1 $ two least-size gates and 10 fF
xstrober EN15 strobe_rc VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ as xreleaser
xstrobec strobe_rc VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as xreleasec
xstrobeb strobe_rc VSS VSS VDD VDD strobe_late sky130_fd_sc_hd__buf_1 $ as xreleaseb
xbuf15 strobe_late VSS VSS VDD VDD STROBE sky130_fd_sc_hd__buf_2 $ the latch times itself from this edge

* wire-load estimates
cwire_s1 S1 VSS 10f
cwire_s1b S1B VSS 10f
cwire_o1 O1 VSS 10f
cwire_o1b O1B VSS 10f
cwire_p1 P1 VSS 10f
cwire_p1b P1B VSS 10f
cwire_s2 S2 VSS 10f
cwire_s2b S2B VSS 10f
cwire_o2 O2 VSS 10f
cwire_o2b O2B VSS 10f
cwire_p2 P2 VSS 10f
cwire_p2b P2B VSS 10f
cwire_s3 S3 VSS 10f
cwire_s3b S3B VSS 10f
cwire_ox OX VSS 10f
cwire_oxb OXB VSS 10f
cwire_oc OC VSS 10f
cwire_ocb OCB VSS 10f
cwire_p3 P3 VSS 10f
cwire_p3b P3B VSS 10f
cwire_rx RX VSS 10f
cwire_rxb RXB VSS 10f
cwire_rc RC VSS 10f
cwire_rcb RCB VSS 10f
cwire_rd RD VSS 10f
cwire_rdb RDB VSS 10f
cwire_in IN VSS 10f
cwire_inb INB VSS 10f
cwire_pk PK VSS 10f
cwire_pkb PKB VSS 10f
cwire_strobe STROBE VSS 10f
cwire_rst RST VSS 10f
cwire_rstb RSTB VSS 10f

.ends
