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
   The plan wants Ron x C_hold of at most 1 ns at ss_cold. The first cut's
   doubling bench read up to 19.4 kOhm for S/H1 and S/H2 and 18.4 kOhm for
   S/H3 there, about 6 and 8 ns. Widening the switches was not done, because
   the injected charge grows with the width. The settling error itself is
   now measured (the doubling figure at 50 ns phases less the one at
   100 ns): 0.96 to 1.77 nA at ss_cold on the schematic, worst at 0.5 uA,
   against 1 nA, so the doubling_settling row stays open. At ff_hot it is
   13 nA at 0.5 uA, where BUS in Sj sits at 1.55 V, close to the nMOS
   memories' ceiling, and their output sources recover slowly.

Hold step under the kit-cell drive
   Once the doubling bench drove the core through the drivers cell, the
   error at 9.5 uA rose from 5.5 to 16.6 nA at tt, and the same bench with
   100 ns phases read 29.3 nA. Each nMOS memory delivered about 11 nA more
   than it had sampled. The dummies had been sized against ideal drives with
   S and SB together, while the drivers raise SB about 0.1 ns before S
   falls. The dummies were retuned against the real drive (mem_n xdn 0.45,
   xdp 0.545 um, mem_p xdn 0.865 um). Each memory's hold step is then within
   about 5 nA at every corner at 0.5 and 9.5 uA. The sensitivity is about
   4 nA for 10 nm of dummy width, so the drawn core must be retuned on its
   extracted netlist.

Bias ripple from S/H3's output swings
   The difference between 50 and 100 ns phases was 7 to 24 nA at tt and
   ff_hot but under 1.2 nA at ss_cold, so it was not the memories'
   settling. With ideal capacitors on the bias nodes it vanished, and with
   one on VBN alone it fell to 1 nA. Each output swing of S/H3 kicked VBN by
   about 0.3 mV and VBNC by 7 mV, which recovered over 20 to 40 ns through
   the unit diodes, so S/H3 sampled and read with different sink currents.
   Cascoding S/H3's drain sink did not help. MIM decoupling of about 2 pF on
   VBN and 0.9 pF on VBNC, in the bias cell, which is not part of the drawn
   core, holds the ripple to a few microvolts.

Hold output resistance with the drawn switch coupling
   Magic extracts 16.5 aF from hold node to output for the switch as it is
   drawn (7.8 aF for the nMOS half, 6.8 aF for the pMOS half and about 2 aF
   of straps), not the 10 aF that the schematic carried. With 16 aF the rout
   bench read 79 MOhm for S/H1 and S/H2 and 72 MOhm for S/H3 at ss_cold. A
   13 x 13 um MIM in S/H1 and S/H2 (about 0.44 pF) brings them to 107 MOhm
   at ss_cold. For S/H3 a 16 x 16 um MIM reached 96 MOhm, and an 18 x 18 um
   MIM slowed its sampling at the lowest current at ff_hot so far that the
   doubling figure at 50 ns phases rose by 7 nA. rout_sh3 stays open.

Extracted core, first drawing
   The first drawing was DRC clean and matched its schematic, but on its
   extracted netlist the core_doubling row read 9 to 50 nA at tt, -23 to
   -42 nA at ss_cold and 59 to 137 nA at ff_hot (``signoff run
   signoff/core.toml`` at 7c07c4b), and 0.3 to 17, -17 to -34 and 17 to
   56 nA with 100 ns phases. Three causes were found, in the entries below.
   They were traced with copies of the doubling deck on the extracted netlist,
   with groups of extracted capacitors deleted or device widths edited, and
   with ammeters in each memory's bus steering. Those copies are scratch runs
   and are not part of the project.

Bias lines beside switching tracks
   The channel router put the bias nets on tracks next to switching nets:
   VBPC beside BUS (4.5 fF) and the nMOS memories' source nodes (5.0 fF),
   VBP beside their drain nodes (4.8 fF), and VBN beside S/H3's output
   (2.6 fF). Deleting the bias nets' extracted capacitors took the tt 0.5 uA
   figure from 50 to 6 nA. More decoupling did not help (1.8 pF more on VBP,
   0.8 pF on VBPC and a 3.2 pF VBN decap gave 22 and 23 nA against 21), so
   each bias net now runs between two VSS tracks tied to the plate. That
   alone gave 21 nA at tt 0.5 uA and -5 to -14 nA at ss_cold.

Output source in triode at ff_hot
   At ff_hot BUS and PARKP sit about 0.43 V below VDD while S/H3 samples,
   and the nMOS memories' output sources were left with 0.05 V across the
   cascode xjac. Their source node then recovered over tens of
   nanoseconds, and S/H1 and S/H2 delivered 16 to 18 nA less at 50 ns than
   at 100 ns phases. VBPC's diode in the bias block went from 1/3 to 2/3,
   which took ff_hot 0.5 uA from 52 to 23 nA but took rout_sh1 and rout_sh2
   to 92 MOhm at ss_cold, where the unit source xja lost headroom. xjac at
   twice its width gives it back (100.8 MOhm at ss_cold).

S/H3 ringing in sampling on the drawn core
   On the extracted core S/H3's hold node rang at about 20 ns period through
   its sampling phase at tt and ff_hot, because its sampling loop and its
   regulated cascode cross near the same frequency (46 and 47 MHz at ff_hot
   on the schematic). The amplifier now runs at 4 uA (load 8/2), which took
   tt 0.5 uA to 4 nA. With the follower xm3 still 4/1, xm4's larger
   source-gate voltage at 4 uA lowers the drain, and rout_sh3 fell to 16 MOhm
   at ss_cold, where xm2 is closest to leaving saturation at 22 uA. A
   follower of 2/1 gave 40 MOhm, and 1/1 gives 72.3 MOhm, as before. Other
   tries: xm4 at 10/1 with the follower at 1 uA read -95 nA at tt 0.5 uA, and
   with the follower at 2 uA 32 nA; the amplifier at 8 uA rang in hold (63 nA
   step at the read). A larger S/H3 MIM (16 or 19 um) read 31 and 44 nA at
   ff_hot and 0.5 uA against 36, and 9.0 and 12.7 nA at tt against 0.1. More
   current in the nMOS memories' cascode amplifiers changed ff_hot little (47
   to 54 nA against 52). The ff_hot figure at 50 ns phases stays 23 to 43 nA
   above the one at 100 ns, mostly S/H3's sampling, and is open.

S/H3's switch-on kick at ff_hot
   S/H3's switches close onto an output parked near 0.8 V, which pulls its
   hold node down by about 200 mV at ff_hot on the extracted core. The
   cascode loop then rings with about a 22 ns period and leaves the hold
   node about 0.37 mV low at the end of a 50 ns phase (+41 nA). A 13 um MIM
   from gate2 to VSS stiffened the loop and took ff_hot at 0.5 uA to -2.3 nA
   (-7.3 nA with the follower at 2 uA), but it lowered the crossover at
   ss_cold to 12 to 18 MHz, where the figure at 50 ns phases then moved 31
   to 33 nA away from the one at 100 ns.
   The follower at 2 or 4 uA, its width scaled to keep the drain level,
   raised the cascode loop's phase margin by 6 to 14 degrees but left ff_hot
   at 28 nA and took the ss_cold settling figure from 8.7 to 13.1 nA. xjb at
   8 uA read 46 nA at ff_hot, and a pMOS gate capacitor on gate2 gave 40.6 nA
   of settling error at ss_cold. These were edits of the extracted netlist at
   0.5 uA, made before the T-switch was built, and none was kept.

   A park diode at a quarter of its width, which raises PARKN toward the
   sampling level, took ff_hot at 0.5 uA only from 35.1 to 31.2 nA, and at a
   quarter of the width and twice the length the parked output lost its
   headroom (471 nA). That was an edit of the extracted doubling netlist too.

T-switch for S/H3 on the schematic
   Without the gate switch's coupling S/H3 reads 319 MOhm at ss_cold, so
   rout_sh3 is limited by that coupling alone. A T-switch (hold, middle
   node, output) was built in a scratch copy of the schematics, each half
   carrying the 16 aF estimate. With its middle node held only by its own
   capacitance or by a 4 x 4 um MIM, rout_sh3 read 610, 322 and 274 MOhm
   but the doubling bench read -270 nA at ss_cold and 0.5 uA and -4.8 uA at
   ff_hot and 9.5 uA. The series resistance doubled and the sampling loop
   rang through the phase, and when both switches opened on the same S and
   SB edges the middle node swung by +100 and -330 mV while the inner switch
   still conducted, so the hold node stepped by up to 5 mV. An outer switch
   twice as wide, opened one clkdlybuf4s50 after the inner switch by a drive
   NOR(EN6, s3_late) from the drivers cell, with the hold dummies refitted
   (0.815 and 0.53 um), read rout_sh3 598, 314 and 268 MOhm, doubling within
   16.2 nA and pmem_sample_pm 47.6 deg at ss_cold on the schematic, but
   doubling_settling 2.67 nA at ss_cold.

T-switch for S/H3 in the drawn core
   The same T-switch was then built into the cells, with drives S3O and S3OB
   from the drivers cell, and drawn in the core with one middle node shared
   by both halves on a short channel track. On the extracted core rout_sh3
   read 211 MOhm at ss_cold, but the doubling row read -34 to -111 nA at
   ss_cold and -66 nA at tt and 9.5 uA. SB rises about 0.3 ns before S falls,
   and the middle node's track ran beside the drive tracks (0.53 fF to S3B in
   the extraction), so SB kicked the middle node while the nMOS inner switch
   still conducted. Deleting that one capacitance from the extracted netlist
   took ss_cold to within 8 nA. Each half was then given its own middle node,
   joined to its outer switch by a met1 bar along the row's edge with no
   channel track, and the hold dummies were refitted on the extracted core
   (xdn 0.775 um, where 0.815 um left tt at -34.5 nA at 9.5 uA). The
   amplifier at 2 uA with the follower at 4/1, as in the schematic trial,
   read -54 nA at ss_cold and 0.5 uA and 31 nA at tt, so it was kept at 4 uA.

   With the output sink's cascode xjac at 12/3, rout_sh3 read 99.1 MOhm at
   ff_hot at the bottom of the output range. At 24/3 it read 109 MOhm, but
   the doubling row read 20.6 nA at tt and 0.5 uA, where the wider gate loads
   VBNC. At 18/3, with xdn at 0.78 um, rout_sh3 read 106.8 and 166.5 MOhm at
   ff_hot and ss_cold and the doubling row 18.6 nA at worst, but
   core_doubling, whose kit cells are extracted, read 26.2 nA at ss_cold and
   0.5 uA, 22.0 nA at tt and 0.5 uA and 21.7 nA at ss_cold and 2.5 uA. There
   S/H3's hold node moves about 87 mV from the 19 uA level, rings with a 35
   to 40 ns period and is still 0.36 mV short at the end of a 50 ns phase.

   The converter then read code 1 for 5 at tt and 0.2 uA, 10 at ff_hot and
   0.2 uA, and 72 for 74 at ff_hot and 2.9 uA (transfer -3.9 and +5.6 LSB),
   with xjac at 12/3 as well. The T-switch costs about -150 nA input-referred
   at tt at the lowest input, which the doubling bench, whose lowest S/H3
   sample is 1 uA, does not show. Half-size dummies on the output for the
   outer switch changed nothing, and outer switches at the inner switches'
   size broke the conversion (code 123). The cells, drivers, benches and
   layout script went back to the single switch. These runs were made with
   signoff sim and signoff run on the extracted core, and the netlist edits
   on copies of their run folders.

   The wrong codes come from the first S/H3 sample of the conversion, which
   the doubling bench never makes. S3 has been open since power-up, so S1
   starts from the hold level of the operating point (0.91 V, M1p near 95 uA
   at tt). With the inner and outer switches in series, about 1.5 times the
   single switch's resistance, the output overshot to 1.31 V (1.25 V with the
   single switch), the drain rose to meet it so xm2 left saturation, gate2
   slewed to 1.46 V, and the hold node rang with a 40 ns period. M1p ended S1
   at 9.89 uA against 10.34 uA, 2I1 was stored as -0.42 uA for +0.4 uA, and
   the later cycles doubled that. The middle nodes (0.13 and 1.53 V after the
   idle time, about 2 fF) and the late opening of the outer switch moved the
   hold node by no more than 16 uV. A second conversion read code 6 (+0.89
   LSB). Outer switches four times the inner one settled that first sample
   (code 5 on the edited netlist), but in the cells the doubling row read
   53.1 nA at ff_hot and 0.5 uA and rout_sh3 82.8 MOhm at ff_hot. These runs
   were made by hand on copies of the adc bench's run folder, with probes on
   S/H3's nodes, and with signoff sim for the doubling and rout rows.

Doubling bench after the idle change
   Once S/H3 samples its own bias in reset, IDLE, I1 and I2, the old
   doubling bench's only S/H3 sample would have started from that bias with
   S3 already closed, so it never closed S3 across the gap between BUS at an
   nMOS sampling level and S/H3's hold level, as every Sj from S2 on does.
   The bench now writes the opposite extreme first (I1, I2, S1, C1 from the
   reset state), writes the input into S/H1 and S/H2 while S/H3 holds on
   CMP, and lets S/H3 drive BUS for one phase into the column's park load
   PARKC, a replica of a sampling nMOS memory, before the measured S2.
   A first try took the converter's own A1 and B1 with the mirror, and
   referred the figure to S/H3's output in C1 corrected by its hold
   conductance. That conductance, read 35 to 48 ns after a 0.2 V output
   step, is not the DC figure of the rout bench: it read -36 to +66 nS with
   the bias nodes still recovering, and moved the doubling figure by up to
   46 nA, so the reference is now the column current itself.
   ``signoff sim signoff/haicur.toml doubling --corner tt,ss_cold,ff_hot``
   on the extracted core, 50 ns phases, read in nA:

   ======== ======= ======= ======= ======= =======
   Corner   0.5 uA  2.5 uA  5 uA    7.5 uA  9.5 uA
   ======== ======= ======= ======= ======= =======
   tt       +6.8    +4.5    +0.1    -5.4    -11.6
   ss_cold  -19.2   -10.4   -14.4   -15.0   -12.5
   ff_hot   +21.5   +7.2    +1.3    -0.1    +0.8
   ======== ======= ======= ======= ======= =======

   The old bench had read at most 9.4, 14.9 and 35.1 nA. S/H3's first sum
   after idle read -12.5 to -0.4 nA at tt, -16.7 to -4.6 at ss_cold and
   -2.2 to +20.6 at ff_hot (the last at 1 uA). The same bench with S/H3
   parked on PARKN in reset, I1 and I2 read -19.2 and -14.4 nA at ss_cold
   and +21.3 and +1.1 nA at ff_hot, at 0.5 and 5 uA, within 0.2 nA of the
   idle self-sampling, while its first sum read +11.8 and +15.5 nA at ff_hot
   against -1.9 and +3.7. So the idle change mends S/H3's first sample and
   leaves the later ones as they were. The doubling row still misses at
   ff_hot and 0.5 uA, where the measured sample follows a phase in which
   S/H3 held 19 uA on BUS. The settling figure at ss_cold (50 ns less
   100 ns phases, the same command with passes=2) reads 14.0, 1.90, 1.94,
   1.11 and 6.11 nA at the five inputs, against 8.73 nA at 0.5 uA on the
   old bench. The causes given here (the 19 uA S/H3 held before the
   measured sample, and its 18.7 kOhm switch at ss_cold, DC3) were not
   traced from waveforms or a loop measured in the failing state in this
   work; that tracing belongs to S/H3's redesign. On signoff/core.toml the
   same deck read 21.8 nA at ff_hot and -18.6 nA at ss_cold, at 0.5 uA.

   Two bench slips came with the new deck. A first hold step lifted the
   core's park node by 0.3 V, which put the nMOS output source in triode at
   tt and ff_hot (g12_ns read 2,142 nS at ff_hot), so the step is now
   0.2 V down. The passes=2 runs took over the bench's 5 minutes on the
   loaded machine and gave no figure, so the doubling bench now has 15.

Testbench CPU
   A clean-clone CI run took 277 CPU-minutes, against about 200 before the
   model. These trials to save time were made and rejected, each on copies
   of run folders at tt: the doubling deck's maximum step at 0.25 and 0.5 ns
   (61 and 52 s against 78 s of user time for one 50 ns pass) moved
   signed_na by -0.27 and -0.43 nA, so the rows keep 0.1 ns and only the
   model's fit uses 0.5 ns. The offset bench at a 1 ns maximum step or
   with 50 ns stair steps moved the one mismatch sample that was also rerun
   unchanged on its copy by 1 nA (-4.67 to -3.67 nA), and copies of run
   folders did not reproduce signoff's own mismatch draws, so no clean
   comparison was had and the bench was left as it is. The adc bench's
   saving (xtrtol and KLU) is in the entry on S/H3 sampling its own bias.

   Later trials, with ``signoff sim`` at one corner: the doubling deck at a
   0.25 ns step moved error_na at ff_hot and 0.5 uA from 21.49 to 21.94 nA,
   so the rows keep 0.1 ns. The adc deck at a 1 ns step took 121.6 s of
   user time against 135.1 s on a copy of its run folder at tt and 5.02 uA,
   too little to trade against the residue, and the switch_order deck with
   xtrtol 7 and KLU moved its absolute delays by 35 ps for a saving under a
   tenth, so both were left as they were. Two changes were kept, because
   they leave every printed figure unchanged: the doubling deck runs its
   hold step only for the model's fit, which reads it (the ss_cold 0.5 uA
   runs read the same signed_na, first_sum_na, tau and settling figures to
   the last digit), and the offset staircase spans 25 nA instead of 40 nA,
   which read each of the 30 samples at tt within 0.02 pA of the old
   window with 62 % of the stair steps.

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
   22.5 nA (3 sigma). The feedback resistor was raised to 2 MOhm, and went
   back to 1 MOhm for recovery (see below).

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

Offset under mismatch at ff_hot
   A low-threshold pMOS preamplifier (8/2 pair, 150 kOhm loads, gain about
   4) brought the ff_hot offset to -11.3 / +12.4 nA but lost cmp_recovery at
   every corner. Its own offset was 4.1 mV, because pfet_01v8_lvt matches
   about half as well as nfet_01v8_lvt, and its shared tail coupled the
   stage's swing into the reference side. A standard-threshold pMOS pair had
   no headroom at ss_cold. The latch now has an nfet_01v8_lvt 8/1 input
   pair, and the transimpedance stage and its replica run at 16 uA each, so
   the stage recovers from the steering kick before the strobe. The offset's
   3-sigma bounds are -11.0 / +9.6, -9.4 / +10.3 and -12.6 / +10.2 nA at tt,
   ss_cold and ff_hot. A 12 uA stage or a 2 uA bias leg lost cmp_step at
   ss_cold, so the comparator draws 36.7 uA at tt, not the 20 uA of the
   first budget.

Trip in place
   The offset bench had driven CMP from a staircase source of 1 GOhm and
   45 fF that was never switched, so it never saw the steering at the start
   of Cj. The offset bench now searches the trip in place: the top cell with
   the drawn core, the first compare of a frame (reset state, one-period I1
   and I2, S1, C1) repeated with the column current halving the window each
   frame about the net current that a first frame reads late in a two-period
   C1, and the trip read as the settled net current into the stage late in a
   last, four-period C1. On the circuit as drawn it read -13.8, -37.2 and
   -64.9 nA at tt, ss_cold and ff_hot, and -13.8 nA at tt with five-period
   input phases and the 200 MOhm, 1 pF column. These and the trials below are
   nominal runs with ``signoff sim`` on the extracted core, on copies of the
   run folders where a trial changed the cells, of the bench as first
   written, without its first frame and with a fixed window.

   Three causes were traced from the waveforms of CMP, BUS, the stage output
   and reference, the stage's own currents and the currents of the OC and
   RC switches:

   - A settled shift. With the strobe 425 ns into C1 the trip still read
     -10.2 nA at tt. The replica's input carried 45 fF, the offset bench's
     load, where S/H3's output and the mirror's put about 125 fF on CMP, so
     the two inputs recovered differently from the latch's kick. With a
     7.9 um MIM (about 125 fF) the same run read +0.8 nA.
   - The stage's recovery. OC and RC close one delay cell before OX and RD
     open, so BUS and S/H3's output at S/H3's sampling level (1.14, 0.80 and
     1.48 V) and the mirror's output on PARKP join CMP at 0.68 V. CMP rose to
     0.94 V at tt and the stage output fell to 0.15 V. A 10 fC step into CMP
     in place moved it by 57 mV, so CMP carries about 175 fF there, and the
     stage's loop crossed over at 15.8 MHz with 57.6 degrees (tia_loop bench
     with that load) against 24.5 MHz with the bench's 45 fF. Through 1 MOhm
     the stage clears a few fC only over tens of ns; at ss_cold the output
     climbed back at 25 mV/ns and crossed the reference only after the
     strobe. Twice and three times the stage current with a W4 L0.5 latch
     pair read -22 and -59 nA at tt, because the recovery is set by the
     feedback resistor and CMP's capacitance, not by the stage's current.
   - The mirror. Parked on PARKP (1.19 V at tt, 1.6 V at ff_hot), its output
     steps onto CMP, and through its cascode's gate-drain capacitance IREF
     jumped 9 mV at ff_hot; its output current then moved by up to 150 nA
     for about 10 ns.

   Trials, nominal trip in nA at tt, ss_cold and ff_hot:

   ==  ==============================================================  ======  =======  ======
   ..  Change                                                          tt      ss_cold  ff_hot
   ==  ==============================================================  ======  =======  ======
   a   as drawn                                                        -13.8   -37.2    -64.9
   b   replica input load 125 fF                                       -3.7    -33.1    -46.9
   c   b, and the mirror parked on PARKN with 16 uA standing           +2.5    -56.1    -3.5
   d   c, and both stages reset across the feedback resistor until     -4.5    +2.9     -0.5
       8, 14 and 10 ns into C1 (ideal drive)
   e   d released at 5.5, 10 and 6 ns                                  +4.5    -0.1     +13.5
   f   d released at 11, 18 and 14 ns                                  -11.5   +4.9     -16.4
   g   d, and the two inputs shorted until 1 ns before release         -6.6    +1.8     +13.4
       (8, 14 and 5 ns)
   h   c, and CMP steered to a diode copy of the stage until 10, 16    -7.3    +1.8     +2.0
       and 7 ns, in place of the reset
   i   c, and the strobe 10, 15 and 7.5 ns late, no reset              +12.6   +35.8    -0.3
   j   d released by 20 kit delay cells, 28 at ff_hot (ss_cold with    -4.4    +2.7     +13.5
       the VBNC MIMs below)
   k   c, and reset release and strobe both late by 8.7, 16 and 6.2    -5.6    +0.8     -3.5
       ns (ideal drive)
   l   k with twenty kit delay cells for each                          -5.6    +1.0     -2.2
   m   k with one rc delay for each                                    -5.5    +0.65    -5.1
   n   m with the mirror parked on a copy of the comparator's input    -5.1    +1.7     -5.5
       stage instead of PARKN (taken)
   ==  ==============================================================  ======  =======  ======

   With a fixed release time the trip fell by about 3.6 nA for each ns of
   later release at tt and at ff_hot, so no delay cell chain, whose delay
   spreads 2.6 times from ff_hot to ss_cold, served all three corners (j:
   ff_hot needed 32 cells). Trial h was steady against the release time but
   spread with a sigma of 14.5 nA over eight mismatch samples at tt, the
   copy's threshold mismatch against the stage, against 6.2 nA for b. Four
   more 30 x 30 um MIMs on VBNC moved h at tt from -7.3 to -4.5 nA, and d at
   ff_hot by +15 nA, and were not kept; opening OX and RD one delay cell
   earlier read -94 nA at ss_cold without the reset.

   Trial n was taken. Both stages are held in reset, the feedback resistor
   shorted, until a poly resistor into a MIM has delayed the compare enable,
   and the strobe follows its enable through an equal delay (9.4, 13.4 and
   7.1 ns at tt, ss_cold and ff_hot), so the stage always has the 25 ns of
   half a phase from its release to the strobe. The replica input carries
   125 fF. On trial m's circuit, 30 mismatch samples read 3-sigma bounds of
   -7.2 / +9.2 nA at ss_cold and -18.9 / +11.9 nA at ff_hot, and 29 of 30
   at tt with trial l read a mean of -4.0 nA and a sigma of 3.1 nA (one
   sample lay outside that bench's window; the search now centres on its
   first frame's reading). The bench takes about 60 s a run against 17 s
   for the staircase bench; twenty kit delay cells a side had taken it to
   125 s.

   Trial m parked the mirror on PARKN with its standing source raised from
   8 to 16 uA. In a ``make test`` run of that tree the doubling row at
   ff_hot and 0.5 uA read 22.8 nA against 21.5 nA before, and a copy of its
   run folder read 21.76 nA with PARKN's source back at 8 uA and 23.63 nA
   with a separate 16 uA park node on VBP, so both PARKN's level and the
   extra load on VBP moved S/H3's sample. The mirror therefore parks on a
   copy of the comparator's input stage, biased from the comparator's own
   PBIAS, 52, 102 and 39 mV below CMP at tt, ss_cold and ff_hot with the
   mirror's 10 uA taken, and PARKN and VBP are as they were. At ss_cold the
   copy's diode keeps only 0.9 uA. A load half as wide again read -5.8, +1.3
   and -11.4 nA, with the node 3.5 mV above CMP at ff_hot, and was not kept.

   In the same run the full-dummy fault, which makes the memories copy
   about 300 nA wrong, left the model's offset search with no trip inside
   its window, so the model bench printed nothing and the fault was not
   caught. The search now starts from the net current that a first frame
   reads late in a two-period C1 without a strobe, with the window widened by
   a quarter of that reading. A reading taken before the strobe of a normal
   C1 had settled only to about half at ss_cold, where the clean-clone run
   of commit bd380c7 still lost the fault. With the long first frame the
   fault moves model_dnl to 4.2 and 3.1 LSB at tt and ss_cold (``signoff
   sim`` of the model bench on a patched copy).

   The clean-clone run of commit 212c49c (``.ci/run``) read the nominal trip
   at -4.9, +2.7 and -6.2 nA at tt, ss_cold and ff_hot, the offset row's
   3-sigma bounds at -14.1 / +2.6, -5.9 / +9.1 and -15.8 / +2.2 nA, every
   code at ff_hot on the ideal one (4.945, 4.955 and 4.96 uA read 126), and
   the transfer figure within -0.35 and +0.36 LSB at every corner, so the
   transfer row is met. tia_pm reads 59.0, 52.3 and 67.9 degrees with the
   in-place load on the loop bench, and cmp_recovery no wrong decision.
   Power at 5 uA and tt rose from 239.7 to 255.8 uW with the park copy's
   16 uA; at ff_hot, which the power row does not judge, the eight inputs
   take 333 to 364 uW.

   The adc bench reads the residue before the strobe now, in 0.42 to 0.60
   of C8, because the latch's kick after a strobe at 0.65 of the phase (0.8
   in a fast frame) reaches past the end of C8. With the mirror on PARKN
   (trial m) the fast frame at 9.8 uA ended with a residue of 2.03 Iref,
   past the post script's check, and printed no code; with the mirror on
   the comparator's park node it reads 255, as it did before.

Iref mirror
-----------

Mismatch against compliance
   The 1:1 mirror with nfet_01v8 10/16 devices has a 3-sigma gain error of
   about 0.57 % at tt (30 samples), above the 0.16 % that the error budget
   leaves at full scale. Four times the area at a larger overdrive would meet
   it, but a larger overdrive raises the saturation voltage, and a 6/20
   device already gave -1.2 % at a 0.6 V output at ff_hot. L = 32 um fails in
   ngspice with the kit's models. The iref_match row stays open.

Series stack weighting
   Four equal instances of W 38, L 15 um (2,280 um2) gave 0.19 % at 3 sigma
   at tt, because the drain-side instance of a series stack sets most of
   the current (0.24 of 0.52 % per mV of gate offset). The stack is now
   tapered (W 66, 44, 33 and 33 um, L 20 um, 3,520 um2), with nfet_01v8_lvt
   W 32 cascodes, which win back about 70 mV of compliance. iref_match reads
   -0.139 / +0.093, -0.152 / +0.104 and -0.143 / +0.083 % at tt, ss_cold and
   ff_hot over BUS and CMP at 0.6 to 0.8 V.

Mirror kicked at the first steering edge
   With the stack in the converter, 9.8 uA read 238. The operating point was
   taken before the co-simulated sequencer's first event, with every
   enable low, so the mirror's output stack collapsed to 5 mV. When it was
   first steered, its channel charge kicked the gate node by 0.11 V, and the
   gate loop, slowed by tens of pF, took microseconds to recover. The
   sequencer's reset state has RD closed, so the bench now sends the
   enables that are high in reset inverted and turns them back through kit
   inverters, and the operating point sees the reset state. The mirror
   then delivers 9,980 nA in C8 at tt. Its start-up from power-up to within
   0.05 % took 7.2 to 8.5 us then, against 1.2 us for the first cut. The
   datasheet (Operation, Normal frame) gives the present figure from the
   start-up bench.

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

Corner crossings
----------------

``make crossings`` ran again at commit 81af942, each block's shortest bench
once at ss with low passives (1.62 V, -20 C), ff with high passives
(1.62 V, 85 C), and sf and fs (1.62 V, 27 C). The doubling and rout benches
simulated the extracted core. Mismatch samples were left out, so the offset and
iref_match rows, which are defined on samples, were not judged there. Phase
margins, gate_order and steer_order held everywhere (least 45.4 degrees,
pmem_rgc_pm at ss_cold_low_rc, and 0.42 and 0.75 ns). These missed, and are
listed in signoff/pending:

- doubling: 19.6 to 60.2 nA at fs_low_vdd, growing with the input, 28.7 nA at
  ff_hot_low_vdd and 0.5 uA, and 24.7 nA at ss_cold_low_rc and 9.5 uA.
- rout_sh1 and rout_sh2: 97.1 MOhm at ss_cold_low_rc and 97.6 at
  ff_hot_low_vdd.
- rout_sh3: 40.2 MOhm at sf_low_vdd and 69.1 at ss_cold_low_rc.
- doubling_settling: 3.1 to 7.4 nA at ss_cold_low_rc, and 25.8 nA at
  ff_hot_low_vdd and 0.5 uA.
- cmp_recovery: one wrong decision at ss_cold_low_rc.

The first run, at commit 7c07c4b on the schematic, had read rout_sh1 and
rout_sh2 down to 37 MOhm at ff_hot_low_vdd and doubling up to 68 nA at
fs_low_vdd. None of these was mended yet.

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
   charges into the sampling memory. The stretch row stays missed. On the
   extracted core (``signoff run signoff/haicur.toml`` on the tree of
   commit bbf0f26) it reads 5 to 17 LSB.

   The cause was then traced on the extracted core at tt, 0.2 and 9.8 uA,
   with ``signoff sim`` and copies of its run folders probed at the column,
   BUS, PARKC, the hold nodes and the memories' drain currents. The input
   sample is the error. S/H1 and S/H2 held 665 and 813 nA too much at
   0.2 uA, and 132 and 341 nA at 9.8 uA, an input term of +18.9 and
   +6.1 LSB. At the C8 to I1 edge BUS floats at 0.918 V, S/H1's output
   sits at the PARKP level (1.19 V) and the P1 to O1 overlap ties BUS to
   PARKP for about 0.8 ns, so the column is lifted 52 mV above its level
   and decays through the sampling memory with 12 to 16 ns at 0.2 uA, which
   one 31.25 ns phase cannot absorb. The I1 to I2 edge repeats it for S/H2,
   whose hold node also jumps 48 mV because S2 closes while P2 is still
   closed (RD1). The overlap alone is worth about 230 nA at the input,
   twice the review's estimate (RD3). A second limit remains: S/H3 sampling
   in one-period Sj phases at low current loses 80 to 106 nA a cycle below
   1 uA, -1.5 to -2 LSB at 0.2 uA, against -2.8 nA in the normal frame.
   The comparator decided every bit as its input required.

   Six trials were made on a copy of the tree, each at 0.2 and 9.8 uA
   (codes against 5 and 250):

   ===== ================================================================ ====== ======
   Trial Change                                                           0.2 uA 9.8 uA
   ===== ================================================================ ====== ======
   t1    in C8 S/H1 samples its own bias on BUS and S/H2 its own bias,    6      245
         isolated; S2 in place of P2 in I1
   t2    t1, and the park switches of S/H1 and S/H2 open at the edge and  0      242
         close four delays after their enable
   t3    t2, and IN closed in C8, so S/H1 samples the column over C8      4      248
         and I1
   t4a   the present circuit with two-period I1 and I2 (34 periods,       5      250
         941 kS/s at 32 MHz)
   t5    t3 with a two-period I2 (33 periods, 970 kS/s at 32 MHz)         4      250
   t6    t5 with the park switches opening three delays late again and    4      250
         closing four delays after their enable
   ===== ================================================================ ====== ======

   t6 read 4, 32, 73, 128, 128, 170, 206 and 250 at the eight inputs,
   within 1 LSB, at 969.7 kS/s, and left the normal frame's codes and
   transfer figures at tt within 0.011 LSB. It was not taken. Its park
   switches close after their bus switches open, so a memory leaving BUS
   floats for about 0.5 ns (steer_order read -0.48 ns) against the plan's
   close-before-open steering, and its frame is 33 periods, so 1 MS/s
   would need a 33 MHz clock, which the flow does not time. Within 32
   periods the best trial, t3, still read two codes low at 9.8 uA, and it
   has the same steering fault. The mends belong with the switching order
   that isolates each memory before it samples (RD1) and with S/H3's
   settling in a short Sj, so codes_1msps stays listed at 5 to 17 LSB.
   These were 30 runs of the adc bench and one of switch_order, made with
   ``signoff sim`` on a copy of the tree of commit 348aa3e with its edits.

S/H3 sampling its own bias before S1
   In reset, IDLE, I1 and I2 the sequencer now keeps S/H3 sampling its own
   bias (S3 closed, OX, OC and P3 open) instead of parking it on PARKN, so
   the first S1 of a conversion starts from S/H3's sampling level and not
   from the 0.91 V hold level of the operating point, which had made an
   input near 0.6 uA read one code low at ff_hot, with a transfer figure of
   -1.44 LSB (Haicur design review, DC9). The enables that are high in reset
   are now S1, O1, P2, S3, RD and PK, so in the adc and switch_order
   testbenches en6 passes through a kit inverter and en9 through a buffer.

   ``signoff sim signoff/haicur.toml switch_order --corner
   tt,ss_cold,ff_hot`` on the tree of commit 27ea6e1 read the code 178 at
   every corner and these edges, in ns:

   ================================================  =====  =======  ======
   Edge                                              tt     ss_cold  ff_hot
   ================================================  =====  =======  ======
   gate_order, S3 closes after S2 opens (B1 to S2)   0.37   0.58     0.27
   steer_order, O1 opens after P1 closes (I1 to I2)  0.69   1.19     0.53
   OX closes after S2 opens (I2 to S1)               0.34   0.53     0.25
   ================================================  =====  =======  ======

   The measured edges are still the intended ones, because S3 falls in C1
   and rises again at the B1 to S2 edge. gate_order was 0.39, 0.62 and 0.28
   ns before. The inverter on en6 closes S3 24 ps earlier than the buffer
   did (0.390 ns with the previous sequencer and testbench at tt, a copy of
   the run folder). At the end of I2 S/H3 is already sampling when OX joins
   it to BUS, so S2 must open first there. The bench now prints that edge
   and the reset levels of S3, P3 and OX, and the co-simulation test checks
   both.

   ``signoff sim signoff/haicur.toml adc --corner tt,ss_cold,ff_hot --at
   iin=0.2u,1.3u,2.9u,4.98u,5.02u,6.7u,8.1u,9.8u --at fs=500e3 -j 4`` on the
   same tree, with the drawn core from its extraction, read these codes and
   transfer figures (LSB). The figures before the change are those of the
   Results section of the Haicur readme (commit bbf0f26).

   ================  =====  =====  =====  =====  =====  =====  =====  =====
   Iin (uA)          0.2    1.3    2.9    4.98   5.02   6.7    8.1    9.8
   ================  =====  =====  =====  =====  =====  =====  =====  =====
   ideal             5      33     74     127    128    171    207    250
   tt code           4      33     74     127    128    171    207    250
   tt transfer       -0.38  -0.18  -0.06  -0.15  +0.02  +0.09  +0.09  +0.02
   tt before         -0.42  -0.07  +0.02  -0.08  +0.09  +0.14  +0.14  +0.04
   ss_cold code      4      33     74     127    128    171    207    250
   ss_cold transfer  -0.15  -0.22  -0.22  -0.24  -0.12  -0.20  -0.22  -0.30
   ss_cold before    -0.26  -0.29  -0.24  -0.24  -0.12  -0.21  -0.23  -0.31
   ff_hot code       5      33     74     128    129    171    207    251
   ff_hot transfer   +0.18  +0.04  +0.03  +0.70  +0.63  +0.28  +0.37  +0.37
   ff_hot before     +0.10  -0.41  +0.20  +0.91  +0.85  +0.52  +0.66  +0.51
   ================  =====  =====  =====  =====  =====  =====  =====  =====

   Four codes moved, each to the ideal one: 1.3 uA at ss_cold and at ff_hot
   (32 to 33), and 6.7 and 8.1 uA at ff_hot (172 to 171 and 208 to 207).
   Every other code is unchanged. The codes rows still read at worst 1 LSB
   at every corner. The transfer row now holds within 0.5 LSB at tt and
   ss_cold, and at ff_hot misses only at 4.98 and 5.02 uA (+0.70 and +0.63
   LSB), where the codes still read one high, as 9.8 uA does. At tt the
   figures from 1.3 uA up moved by -0.02 to -0.11 LSB.

   At 0.61 uA, which the readme's table does not hold, the same command with
   ``--at iin=0.61u`` read code 15 (ideal 15) at tt with -0.30 LSB and at
   ff_hot with +0.02 LSB. Power at 5 uA and tt fell from 281 to 239.7 uW
   (``--corner tt --at iin=5u --at fs=500e3``). S/H3, which held the
   operating point's level, had driven about 90 uA into PARKN in idle and in
   I1 and I2. A copy of that run folder with the previous sequencer read
   227.7 uA from VDD over I1 and I2 against 137.7 uA now, and 132.0 against
   131.6 uA over the cycles. Over the eight inputs power reads 241 to 265 uW
   at tt, 187 to 208 uW at ss_cold and 295 to 320 uW at ff_hot.

   The fast frame at tt (``--corner tt`` with the eight inputs and ``--at
   fs=1e6``) read 22, 49, 87, 138, 139, 179, 214 and 255, 5 to 17 LSB high
   as before, so codes_1msps stays missed. These rows were not run: the fast
   frame at ss_cold and ff_hot, 0.61 uA at ss_cold and the transfer sweep
   over 24 inputs. The doubling bench with the new sequence is in the entry
   "Doubling bench after the idle change", and the rout bench sets its own
   states, which the sequencer does not reach. The post script also printed
   model figures, which this entry does not judge.

   The adc testbench was made cheaper for these runs. The XSPICE bridges and
   the co-simulated sequencer make ngspice cut trtol from 7 to 1 for the
   whole circuit, and a run at tt and 5.02 uA took 19,006 time points (4,365
   rejected) and 65,435 iterations. The bench now sets ``xtrtol`` back to 7
   and uses KLU, and the same run takes 10,932 points (1,968 rejected) and
   42,924 iterations. Copies of the two run folders, run side by side on the
   same loaded machine, took 407 and 207 s of user time. At tt the codes at
   0.2, 5.02 and 9.8 uA are unchanged, the transfer figures moved by +0.009,
   +0.002 and +0.004 LSB and power by at most 0.05 uW. A 1 ns maximum step
   moved the 5.02 uA figure by a further -0.023 LSB, and a 2 ns step with
   trtol at 1 by -0.08 LSB, so the step stays at 0.5 ns. Cutting the two
   idle periods saved only 2.6 % of the time points, and they were kept. The
   24 runs of the table took 5,652 s of user time in all.

Open rows
---------

These rows of the specification are still missed. Each is listed in
signoff/pending with its best figure, which comes from the clean-clone
sign-off run given in the README, and the attempts made on it are the
entries named here.

doubling and core_doubling
   21.8 and 22.3 nA at ff_hot and 0.5 uA against 20 nA, where S/H3's
   measured sample follows a phase in which it held 19 uA on BUS. Attempts:
   the amplifier current, follower sizes and larger MIMs in "S/H3 ringing
   in sampling on the drawn core"; a gate2 MIM, a faster follower, more
   current in xjb, a pMOS gate capacitor and a raised park level in "S/H3's
   switch-on kick at ff_hot"; the T-switch in "T-switch for S/H3 in the
   drawn core" (18.6 nA, but core_doubling and the codes missed); and S/H3
   sampling its own bias in idle, in "Doubling bench after the idle
   change" (21.3 nA before, 21.5 nA after). They read 21.5 and 21.8 nA
   before the comparator's reset and strobe delays went into the drivers
   cell, through which the bench drives the core ("Trip in place").

rout_sh3
   80.5 MOhm at ss_cold against 100 MOhm. Attempts: 16 and 18 um MIMs in
   "Hold output resistance with the drawn switch coupling", the T-switch
   with a capacitor-held middle node in "T-switch for S/H3 on the
   schematic", and the T-switch with a late outer switch in "T-switch for
   S/H3 in the drawn core" (166.5 MOhm at ss_cold, taken out for the
   codes).

doubling_settling
   13.96 nA at ss_cold and 0.5 uA against 1 nA. Attempts: the switches were
   not widened in "Gate switch on-resistance at ss_cold", because the
   injected charge grows with the width; a faster follower took the figure
   from 8.7 to 13.1 nA and a gate2 MIM to 31 nA in "S/H3's switch-on kick
   at ff_hot"; the T-switch read 2.67 nA on the schematic in "T-switch for
   S/H3 on the schematic".

codes_1msps (stretch)
   5 to 18 LSB at tt against 1 LSB. Attempts: the measured frame moved
   after a settle frame, and the six trials, in "Fast frame".

Only some of these causes were traced from waveforms or a loop measured
in the failing state. The fast frame's was, in this round, from the column,
BUS, hold nodes and drain currents. S/H3's switch-on kick, ringing and
slow tail at ff_hot were traced from S/H3's hold node on the earlier
doubling bench ("S/H3's switch-on kick at ff_hot"), but not again on the
present bench, whose sample follows a phase in which S/H3 held 19 uA.
rout_sh3's limit by the switch's coupling comes from the rout bench run
with and without that coupling. The settling cause at ss_cold (the
switch's 18.7 kOhm at mid-rail) rests on operating points and on the
doubling figures, and no waveform or loop in the failing state was taken
for it here. The transfer figure at ff_hot, which had missed at 4.98 and
5.02 uA, was the comparator tripping below zero in place, traced in "Trip
in place". The plan's T-switch with a tracking park and the new
switching order are meant to answer the S/H3 rows, and their tracing
belongs with that work.
