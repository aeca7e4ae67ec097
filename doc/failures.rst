Design failures
===============

Each entry gives what failed, the cause and the fix. Figures are from
``signoff sim`` runs on the schematic unless an entry says otherwise.

Current memories
----------------

Charge injection with plain half-size dummies
   With both halves of each gate switch 0.84 um wide and plain half-size
   dummies, each nMOS memory lost about 26 nA and S/H3 gained about 40 nA in
   the doubling bench at tt. The nMOS and pMOS halves of a transmission gate
   inject unequal charge. The pMOS half was made twice as wide (1.68 um) with
   its dummy still half of it, which cancels the injection at tt (+5, +3 and
   +2 nA). The cancellation does not hold at ss_cold (about -12 nA a memory)
   or at ff_hot, so the doubling row is still open there.

Charge injection of the nMOS memories at ff_hot
   With the pMOS half twice as wide, each nMOS memory held +25 to +42 nA too
   much at ff_hot (the hold node rose about 0.35 mV as the switch opened),
   and the converter read 2 to 5 LSB high there. The wider pMOS half left a
   residue after its dummy that grew at ff_hot, and a hold node of 0.3 pF
   takes more than half of the channel charge, so half-size dummies
   under-cancel. Retuning the dummies alone, with the wide pMOS half, cured
   ff_hot but sent tt to -25 nA at 9.5 uA. Driving the dummies through a
   local inverter changed nothing. The pMOS half is now as wide as the nMOS
   half (0.84 um), and both dummies are 0.55 of their switch. Each nMOS
   memory's copy error is now within about 6 nA at tt, ss_cold and ff_hot,
   and the converter reads the right codes at ff_hot on 0.2 and 9.8 uA. The
   bias cascode xjac went back from L 4 to 2 um, because with L 4 its source
   node settled slowly when the held output stepped up close to it at
   ff_hot, which added 15 to 30 nA.

Output source of the memories
   A single 8 uA cascoded pfet_01v8_lvt source into the output, with a
   0.5 um cascode, gave only 5 to 13 MOhm and cost about 24 nA a memory in
   the first doubling run. The bias current was split: 2 uA, from a long
   cascoded unit, flows into the output, and 6 uA flows into M1's regulated
   drain, whose voltage does not move.

Hold output resistance of S/H1 and S/H2
   The rout bench read 85 MOhm at tt. Without the 10 aF hold-to-output
   wire-load estimate the cell read 202 MOhm, so the coupling, about
   C_hold / (gm x Cc) at the 10 uA write, and the 2 uA output source set the
   figure. M1 went from W/L 3/1 to 6/2, whose larger gate adds hold
   capacitance at the same gm, and the output source from 8/2 to 16/4. The
   figure rose to 118 MOhm at tt but read 69 MOhm at ss_cold, where the
   failing step was 1.1 to 1.2 V: only about 0.23 V was left across the
   output source there. The source went to 32/8 (one unit at four times the
   length) and its cascode to twice the unit ratio, and the rout rows read
   139, 111 and 128 MOhm at tt, ss_cold and ff_hot.

Gate switch on-resistance at ss_cold
   The plan wants Ron x C_hold of at most 1 ns at ss_cold. The doubling
   bench reads up to 19.4 kOhm for S/H1 and S/H2 and 18.4 kOhm for S/H3
   there, about 6 and 8 ns. Widening the switches was not done, because
   the injected charge grows with the width and the dummies cancel it only
   to about 40 uV on the hold node. The doubling row still settles within
   its limit at ss_cold (14.7 nA), so the slow switch costs settling margin,
   not a row. It stays open in signoff/pending.

Longer cascode and amplifier in the nMOS memory
   Lengthening M2 and M3 to 1 um raised the intrinsic output resistance to
   401 MOhm but took the sampling phase margin to -17 degrees and the cascode
   loop's to 26 degrees. Both were returned to 0.5 um.

Hold output resistance of S/H3
   The rout bench read 14 MOhm at tt and 2.4 MOhm at ff_hot, even without
   the coupling estimate. M1p's source-drain voltage equalled M3p's
   source-gate voltage, which moves from 0.56 V at ss_cold to about 0.2 V at
   ff_hot, so M1p sat near saturation at 28 uA with a drain resistance of
   about 57 kOhm, and the pMOS cascode loop had only about 24 dB of gain. An
   nMOS follower (xm3) now drives a standard-threshold pMOS amplifier (xm4)
   with a cascoded load, so M1p's source-drain voltage is the difference of
   an nMOS and a pMOS threshold (0.36, 0.44 and 0.26 V at tt, ss_cold and
   ff_hot) and the loop gain is 43 to 52 dB. M1p is 20/1, the MIM 13 x 13,
   the cascode 40/1 and the output sink's cascode 16/4 (12/3 after the
   settling fix below). rout_sh3 read 139, 110 and 110 MOhm.

   A first candidate with M1p 32/2 met rout but its gate made the hold
   capacitance about 0.7 pF, so settling was too slow and the converter read
   254 for 250 at 9.8 uA. A cascode of 80/1.5 with a 1 uA amplifier crossed
   at only 6 to 8 MHz and the converter read 252 to 253 at 9.8 uA. A faster
   loop (cascode 40/0.5, amplifier at 2 to 4 uA) lost phase margin (19 to
   47 degrees) or output resistance at ff_hot.

S/H3's settling at ff_hot
   At ff_hot S/H3 held 42 to 94 nA too little into 0.9 V, the doubling row
   read 52 to 150 nA, and in the converter S/H3 delivered too much current
   early in the compare phase, so 4.98 uA decided its first bit as 1 and
   read 131 for 127. Three causes of similar size were found. Each output
   swing kicked VBNC by about 17 mV, which recovered in 20 to 40 ns through
   the bias block's weak diode, and the 64 um2 gate of the output sink's
   cascode was its largest load. The pMOS switch's charge dominated at
   ff_hot, where the hold node sits about 0.5 V below VDD, and raised the
   hold node by about 165 uV. The cascode loop crossed at only 14 MHz. The
   amplifier now runs at 2 uA (load 4/2, xm4 5/1), the sink's cascode is
   12/3, and the pMOS switch half is 0.96 um with its dummy at half. The
   current 20 ns after S/H3 moves onto CMP is within 3 nA of its final
   value at every corner, the doubling row reads at most 7.8, 14.7 and
   10.9 nA at tt, ss_cold and ff_hot, and 4.98 uA reads 128 at ff_hot.

   On the way, xm4 at 3/1 lowered the amplifier's drain by 35 mV and took
   the cascode's headroom at VDD-0.6 V (rout 64 MOhm at ss_cold), a sink
   cascode of 4/1 or 8/2 gave 91 to 99 MOhm, a wider M1p with a smaller MIM
   put the cascode in triode at low current, and halving every gate switch
   raised the ss_cold error to 92 nA.

Level shift in front of a standard-threshold amplifier
   A first nMOS follower ahead of a pfet_01v8 amplifier in S/H3, sized
   without an operating-point check, had more gate-source voltage than the
   amplifier's source-gate voltage, so M1p went into triode with 6 mV across
   it. The sizes were then chosen from an operating-point sweep.

Cascode loop stability of the nMOS memory
   The cascode loop's phase margin in hold is 37 degrees at tt with no
   current held, against 45. At zero held current M2 carries only the 2 uA
   of the output source, so its low gm puts the pole at M1's drain near the
   loop's crossover. More current in M2 alone (4 uA) reached only 40
   degrees and cost output resistance. A 15 fF MIM capacitor on M2's gate
   now makes that node the dominant pole, and the margin is 52 to 54
   degrees at every corner.

Comparator
----------

Transimpedance
   With a 1 MOhm feedback resistor the offset's sigma was 5.9, 4.3 and
   7.5 nA at tt, ss_cold and ff_hot, and ff_hot missed the 20 nA row at
   22.5 nA (3 sigma). The feedback resistor is now 2 MOhm.

Input clamp
   A pMOS follower clamp could not both conduct at ss_cold and stay off at
   ff_hot, where it leaked about 0.76 uA. Two nfet_01v8_lvt clamps, one from
   VDD with its gate on the stage output and one diode into the output,
   replace it.

Latch kickback in the offset bench
   With 50 ns steps, kickback from the large StrongARM input pair, about
   0.2 V on the stage output, had not recovered within 25 ns, and the latch
   decided 1 at -29 nA. The offset bench steps every 100 ns, which still
   gives less recovery time than the 175 ns between strobes in a frame.

Wrong decision after a large input of the other sign
   A new step bench (cmp_step) showed that a -20 nA compare phase right after
   a +10 uA one decided 1 at every corner. Kickback from the W16 L1 latch
   pair, the parasitic capacitance of the 2 MOhm poly resistor and the 136 fF
   gate of the 8/2 input device made the loop slow (11 MHz crossover at tt),
   so the stage output had not left its clamped level by the strobe. The
   latch pair went to W8 L1, the input device to 4/0.5, the feedback
   resistor to 1 MOhm and the diode clamp from W40 to W10. The case is kept
   as the cmp_recovery row. The offset's 3-sigma bounds grew to about 17 nA
   at tt, and one of 30 samples at ff_hot lies outside the bench's 25 nA
   window, so the offset row is open at ff_hot.

Slow recovery from a negative input
   In the whole converter at tt, a compare phase with about -10 uA of net
   current first pulled CMP to 0.30 V at 17 ns into the phase, and CMP was
   back at 0.68 V only at 24 ns, just before the strobe. The negative clamp
   engages late because the stage output must rise 0.7 to 1 V, charged by
   the 8 uA load, before the follower clamp conducts. At 0.3 V the mirror's
   output cascode leaves its compliance. The changes above did not cure it
   (CMP still reaches 0.21 V at tt in cmp_step).

   Two clamp topologies were then tried in scratch copies and not kept.
   A pMOS clamp from VDD driven through a second inverter from the stage
   output acted as an unlimited source whose gate was pulled back by only
   2 uA, so CMP oscillated between 0.1 and 1.2 V and decisions went wrong at
   every corner. A separate clamp stage sensing CMP, driving an nMOS and a
   pMOS follower, held CMP within 14 to 40 mV, but its open-loop gain of
   about 40 left its idle output anywhere from 0.43 to 1.39 V, so one
   follower conducted at zero input, moved the trip point by up to 14 mV and
   spoiled small decisions. A clamp needs gain, and that gain stage needs an
   idle level defined by a replica. The DR5 window is open for negative
   inputs.

Iref mirror
-----------

Mismatch against compliance
   The 1:1 mirror with nfet_01v8 10/16 devices has a 3-sigma gain error of
   about 0.57 % at tt (30 samples), above the 0.16 % that the error budget
   leaves at full scale. Four times the area at a larger overdrive would meet
   it, but a larger overdrive raises the saturation voltage, and a 6/20
   device already gave -1.2 % at a 0.6 V output at ff_hot. L = 32 um fails in
   ngspice with the kit's models. The iref_match row stays open.

Sequencer, drivers and benches
------------------------------

Delay cell at ss_cold
   sky130_fd_sc_hd__dlygate4sd3_1 stopped ngspice with fatal BSIM parameter
   errors at ss and -20 C, from its long pfet_01v8_hvt. The drivers use
   sky130_fd_sc_hd__clkdlybuf4s50_1 instead.

Icarus release
   ngspice's libvvp, from Icarus 13, refuses files compiled by the Icarus 12
   in /usr/bin. scripts/rtl.tcl takes the iverilog installed beside ngspice
   first.

Parameter named like a device
   The adc bench's reference-current parameter was named iref, like the
   current source, and ngspice reported it undefined. It is now named
   reference.

Measure windows in the log
   ngspice prints a measure's window after its value (from=, to=, targ=,
   trig=), which the post script first rejected as a garbled figure. The
   reader now accepts exactly those words after the number and still rejects
   any other trailing text.

Converter
---------

Fast frame
   The 1 MS/s frame read 29 to 38 LSB high at tt. The bench measured the
   first frame after reset, whose one-period input phases found the column's
   1 pF still at its start-up voltage. The bench now measures the second
   fast frame, after the first has left the column on PARKC as continuous
   conversion does, and the error fell to 3 to 12 LSB over the eight
   inputs. PARKC still sits about 15 to 20 mV below BUS in the input phases
   (0.70 V against 0.718 V at tt), so the column's capacitance still
   charges into the sampling memory. The stretch row stays missed.
