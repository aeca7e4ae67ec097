Design review
=============

The architecture was reviewed before any circuit was drawn. The reviewers had
only the specification and the plan, worked concrete cases by hand from the
kit's model parameters, and reported faults that they could show. Each finding
below was checked against operating points of the kit's models, and the plan
was changed where the finding held. No limit was eased.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With 0.5 pF of hold capacitance and 0.35 V of overdrive, the memory's
       time constant at its lowest current is 13 to 19 ns, so A1 and B1 keep
       60 to 340 nA of error after a 45 ns phase and 5.02 uA converts to 129
       to 132.
     - high
     - Hold capacitance near 0.15 pF, 8 uA bias in every memory, overdrive
       under 0.25 V, time constant at most 4.5 ns at the lowest current.
     - codes_typical at 5.02 uA, doubling at 0.5 uA written after 9.5 uA and
       at 9.5 uA written after 0.5 uA
   * - DR2
     - A standard pfet_01v8 as M1 of S/H3 needs 1.24 V of source-gate
       voltage at 5 uA, which pulls BUS to 0.31 V in Sj at ss_cold and takes
       S/H1 and S/H2 out of regulation.
     - high
     - M1 and M3 of S/H3 are pfet_01v8_lvt. Each held memory's floor and
       ceiling is tabulated per corner.
     - codes and doubling at ss_cold and ff_hot, BUS extremes printed by the
       adc and doubling benches
   * - DR3
     - At ss_cold the standard devices' Vtn + abs(Vtp) is about 1.67 V, above
       the 1.62 V supply, so a transmission gate at a 0.8 to 0.95 V hold node
       hardly conducts.
     - high
     - Switches and dummies are nfet_01v8_lvt (at least 0.42 um wide) and
       pfet_01v8_lvt, with Ron times C_H at most 1 ns at ss_cold.
     - doubling at ss_cold, which prints each gate switch's on-resistance
       in the first cut, and now the doubling_settling row at ss_cold
       (open: 14.0 nA at 0.5 uA on the doubling bench that starts from
       the reset state, listed in signoff/pending)
   * - DR4
     - With M1's drain at 0.45 to 0.55 V the cascode has too little headroom
       at a 0.6 V output, so output resistance collapses at the window's
       edge.
     - medium
     - M1's drain at 0.45 V or lower at ss_cold and 50 mV above M1's
       saturation voltage at ff_hot, and the mirror case for S/H3.
     - rout_sh1, rout_sh2 and rout_sh3 at every corner
   * - DR5
     - A comparator input biased at VDD/2 + 0.2 V reaches 1.01 V at ss_cold,
       above S/H3's ceiling, and corrupts the following residue phases.
     - medium
     - The transimpedance stage trips near 0.7 V and clamps its input to
       about 0.1 V either side for 12 uA.
     - codes at ss_cold at 0.2 and 9.8 uA, CMP extremes printed by the adc
       bench
   * - DR6
     - The column's 200 MOhm loses 3 to 5 nA into each memory, which the
       doubling budget omitted.
     - medium
     - The column loss is its own budget line (3.75 nA). The doubling bench
       is fed from a 1 GOhm, 50 fF source.
     - doubling, codes
   * - DR7
     - Coupling from a memory's output to its hold node gives an output
       resistance of tau over Cc, so 100 MOhm needs under 40 aF. The
       transistor models show none, so only the extracted core can fail.
     - medium
     - The layout shields the hold node, and the converter's benches
       simulate the extracted core, which carries the switch's own coupling.
     - rout rows on the extracted core in signoff/haicur.toml (rout_sh3
       open)
   * - DR8
     - A 40-period frame at 40 MHz leaves about 370 nA of settling error.
     - medium (stretch row)
     - A 32-period fast frame at 32 MHz with one-period input phases and the
       column pre-settled on its park load.
     - codes_1msps (stretch, printed)
   * - DR9
     - At 9.8 uA the first budget summed to 1.25 LSB, beyond the 1.12 LSB
       that still gives the right code.
     - medium
     - The budget is restated at the input and spends 0.72 LSB.
     - codes at 0.2 and 9.8 uA at every corner
   * - DR10
     - A doubling bench fed from the 1 pF column measures the column's
       settling, not the memories.
     - medium
     - Merged with DR6.
     - doubling
   * - DR11
     - The switches need 16 controls, and a sequencer clocked on the rising
       edge alone has no mid-phase strobe.
     - low
     - en[15:0], with the strobe from a falling-edge flop.
     - adc bench, switch_order bench and tests/cosim.test, the
       sequencer's testbench, which checks the strobe against the phase
       table in every compare phase (seq_bench), and the flow's slack at
       the slow and fast corners (flow_setup, flow_hold)

While the fixes were applied it was found that BUS could float for a few
nanoseconds between a held memory leaving it and the next one joining. Gate
switches now move at the clock edge and steering follows 1 to 2 ns later,
close before open. The adc bench and the doubling row cover it.

Findings of the second review
-----------------------------

A second reading of the plan and the specification, without simulation,
gave four more cases. Each was then run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - At the Bj to Sj edge S/H2 stops sampling the current that S/H3 drives.
       If S/H3's gate switch closed first, S/H2 would store a wrong current
       (a 20 ps skew moves its gate 0.7 mV, about 95 nA). Opening OX instead
       would leave S/H2 on BUS with no source.
     - high
     - The drivers open every gate switch at the clock edge and close one
       only after a non-overlap delay, so S/H2 opens before S/H3 closes. OX
       stays closed across the edge.
     - gate_order and steer_order rows (switch_order bench, every corner),
       tests/cosim.test
   * - SR2
     - The Iref mirror sets full scale untrimmed. A 3-sigma mirror error of
       1.2 % would move the code at 9.8 uA by 3 LSB, and no mismatch run
       contained the mirror.
     - high
     - The mirror's 3-sigma error is budgeted at 0.16 %, what the
       input-referred budget leaves at full scale, and is run with 30
       fixed-seed samples at every corner.
     - iref_match row (met: -0.152 / +0.104 % at ss_cold, the worst
       corner)
   * - SR3
     - The injection and coupling limits for layout were worked at the
       lowest memory current and a 0.3 V swing. At the top current and the
       ff_hot swing of 0.69 V, 8 aC and 13 aF give 5.7 nA and 6.4 nA, and
       S/H1 and S/H2 alone exceed the doubling row.
     - medium
     - The limits were restated at the top current and the ff_hot swing. The
       drawn core is now judged on its extraction instead.
     - core_doubling in signoff/core.toml and doubling and rout rows on the
       extracted core in signoff/haicur.toml (core_doubling, doubling and
       rout_sh3 open, in signoff/pending)
   * - SR4
     - A rout bench that holds zero current passes while the memory fails at
       full scale, because gm multiplies the hold-node coupling.
     - medium
     - The rout bench writes S/H1 and S/H2 with 0 and 10 uA and S/H3 with 0
       and 20 uA, and reports the least resistance over the window and both
       writes.
     - rout_sh1, rout_sh2, rout_sh3

Findings of the review of the first cut
---------------------------------------

The first cut's netlists, benches, logs and waveforms were read, and one
conversion was rerun with the currents of the steering switches saved. The
cases below were then rerun on the benches named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - Above mid-scale every corner read one code high, about +20 to
       +28 nA at the input, while the cell benches summed to about +6 nA.
     - high
     - The adc bench reads the residue after the last bit from the
       comparator's and the mirror's own devices, and the post script turns
       it into the signed transfer figure. The gap was traced to the
       memories' hold steps under the kit-cell drive and to bias ripple
       (Design failures, section Current memories), and both were mended.
     - transfer row (adc bench, eight inputs, every corner),
       tests/measure.test
   * - FC2
     - The doubling and rout benches drove the switches from ideal PWL
       sources with S and SB together, so the injection they measured was
       not the converter's.
     - high
     - Both benches drive the core through the drivers cell from enable
       waveforms that pass through kit buffers. The dummies were retuned
       against that drive.
     - doubling, doubling_settling and rout rows
   * - FC3
     - Comparator offset reached -24.5 / +27.6 nA at 3 sigma at ff_hot.
     - high
     - A 16 uA transimpedance stage and a StrongARM latch with an
       nfet_01v8_lvt input pair. In place the stage is held in reset while
       the compare-phase steering settles, its replica carries CMP's load,
       and the mirror parks near CMP's level (Design failures, Trip in
       place).
     - offset row (30 samples, every corner, measured in place on the drawn
       core at the first compare of a frame), cmp_trip, codes_midscale,
       tia_pm, cmp_recovery
   * - FC4
     - The Iref mirror's error was 0.6 % at 3 sigma.
     - high
     - Each matched device is a tapered series stack of four separate
       instances, 3,520 um2 in all, with wider cascodes for compliance.
     - iref_match row (30 samples, every corner, worst over BUS and CMP at
       0.6 to 0.8 V)
   * - FC5
     - The gate switches' on-resistance at ss_cold gave 6 to 8 ns, and part
       of the doubling error there might be settling.
     - medium
     - The doubling bench runs at 50 and 100 ns phases and prints the
       difference.
     - doubling_settling row
   * - FC6
     - In idle every switch on BUS was open, so BUS floated to 1.94 V.
     - low
     - S/H1 stays diode-connected on BUS in idle (the sequencer's reset
       state), and the adc bench idles two periods before the measured
       conversion and prints BUS at the end of idle.
     - codes and transfer rows, bus_idle_v in the adc bench's log

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RP1
     - The gate switch's own drain-to-source coupling, which no shield
       reaches, lowers each memory's hold output resistance below 100 MOhm.
     - high
     - Until the core was drawn the schematics carried 16 aF from hold node
       to output, the figure that Magic extracts for the drawn switch and its
       straps. S/H1 and S/H2 got a 13 x 13 um MIM. The converter's benches
       now simulate the extracted core, and S/H3 is still short (see
       signoff/pending).
     - rout_sh1, rout_sh2, rout_sh3 and doubling on the extracted core in
       signoff/haicur.toml, and core_doubling in signoff/core.toml (rout_sh3,
       doubling and core_doubling open)
   * - RP2
     - Held-current noise was put too low, and CI never sees it.
     - high
     - The noise of each memory is estimated from .noise at the top current
       and printed with the converter's input-referred estimate.
     - make noise (outside CI, recorded in the README)
   * - RP3
     - The systematic budget left out the bench's reference source.
     - medium
     - The transfer figure measures the whole systematic error, reference
       source included, at every corner.
     - transfer row
   * - RP4
     - A mirror sized by length alone needs L of 61 um, which the models
       refuse.
     - medium
     - Series stacks of separate instances at L 20 um.
     - iref_match row
   * - RP5
     - The CI estimate left out the model fit, the faults and the layout.
     - medium
     - Faults aim at short benches (rout_sh1, and the model bench for the
       model fault). The CI time is measured on each
       landing.
     - .ci/run on a clean clone

Findings of the review of the drawn core
----------------------------------------

The drawn core's netlists, extraction and benches were read after the corners
and the layout had landed. S/H3's sampling phase was rerun on copies of the
run folders with its nodes and device currents saved, its loops were measured
by injection in the sampling state, and the held-current noise was recomputed
with each device's contribution. Figures are from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DC1
     - At ff_hot and 0.5 uA the doubling figure is +35.1 nA. S3 closes while
       S/H3's output still sits on PARKN at 0.80 V, the hold node drops
       322 mV, the cascode loop rings with a 20 ns period and a tail is left
       at 50 ns.
     - high
     - S/H3 samples its own bias in reset, IDLE, I1 and I2, so it never
       closes onto PARKN. The faster cascode loop and the smaller step at
       each Sj edge wait for S/H3's redesign.
     - doubling at ff_hot, which now prints first_sum_na, S/H3's first sum
       after idle (open, signoff/pending)
   * - DC2
     - S/H3's cascode loop has 40 to 48 degrees of phase margin while
       sampling 1 uA, and the pmem_loop bench breaks the loop with a switch
       whose widths are swapped against the cell.
     - high
     - The loop benches break each loop at the cell's own switch and run in
       the sampling state too.
     - open: pmem_loop_break in signoff/pending
   * - DC3
     - The settling figure at ss_cold and 0.5 uA is 8.7 nA against 1 nA,
       because S/H3's switch is 18.7 kOhm with its hold node at mid-rail.
     - high
     - S/H3's inner switch about twice as wide, its dummies refitted.
     - open: doubling_settling in signoff/pending
   * - DC4
     - rout_sh3 reads 80.5 MOhm at ss_cold, set by C_H/(gm Cc) of the
       switch's own coupling.
     - high
     - A T-switch for S/H3 whose middle node is driven in hold, with S/H3's
       first sample defined by its idle sampling (in place).
     - open: rout_sh3 in signoff/pending
   * - DC5
     - The noise estimate left out the held memories' channel noise, which
       the sampling memory samples. On the chain the input-referred noise is
       about 47 nA rms at tt.
     - high
     - The estimate is made on the chain of memories, and the model gives the
       share of conversions that read each code error with that noise.
     - make noise and make model NOISE=... (outside CI, recorded in the
       README)
   * - DC6
     - Devices sit at the edge of saturation: S/H3's M1 at ff_hot and
       29 uA, its cascode at ss_cold, the nMOS memories' output-source
       cascode at ff_hot in Sj.
     - medium
     - The operating windows are rechecked on the extracted core with 50 mV
       of margin, printed by the benches that read them.
     - open: saturation_margin in signoff/pending
   * - DC7
     - At the corner crossings doubling, rout, settling and one comparator
       decision miss and were not mended.
     - medium
     - Rerun after S/H3's redesign, each miss mended or listed.
     - open: crossings in signoff/pending
   * - DC8
     - make typ IIN=5.3e-6 was refused, though the number is plain SPICE.
     - low
     - An exponent is accepted in place of a unit prefix, and a bare number
       without either is still refused.
     - tests/measure.test (input-exponent cases)
   * - DC9
     - At ff_hot an input below 1 uA between the locked inputs converts one
       code low (-1.44 LSB), because S/H3's first sample after idle starts
       from the operating point's hold level.
     - high
     - S/H3 samples its own bias in reset, IDLE, I1 and I2, so S1 starts near
       its level.
     - codes and transfer rows at every corner; the adc bench at 0.61 uA at
       tt and ff_hot, recorded in the design failures; the sweep of 24 inputs
       is open (sweep in signoff/pending)

Findings of the review of the plan revised after the drawn core
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RD1
     - A gate switch closes one kit delay after its enable while the park
       switch opens three after, so at every Aj, Bj, I1 and I2 edge the hold
       node of S/H1 or S/H2 is tied for two delays to PARKP.
     - high
     - A gate switch closes only after its park switch has opened, without
       shortening the sampling phase.
     - open: isolation in signoff/pending
   * - RD2
     - With S/H3 sampling its own bias before S1, the doubling bench's only
       S/H3 sample would start from that bias, never from BUS at the nMOS
       sampling level as S2 to S8 do.
     - high
     - The doubling bench writes the opposite extreme first (I1, I2, S1 and
       C1 from the reset state), writes the input into S/H1 and S/H2 while
       S/H3 holds on CMP, then lets S/H3 drive BUS for one phase into the
       column's park load, a replica of a sampling nMOS memory, before S2.
       S3 so closes across the gap between the nMOS sampling level and S/H3's
       hold level, as in S2 to S8. S/H3's first sum after idle is printed
       beside the measured one.
     - doubling and core_doubling (error_na, first_sum_na)
   * - RD3
     - In the fast frame the close-before-open overlap at the input edges
       ties BUS and the column to PARKP for two kit delays, about 3 LSB.
     - medium
     - Steering toward PARKP breaks before it makes there, or the fast
       frame's input phases are two periods long.
     - open: codes_1msps in signoff/pending; the overlap was measured at
       about 230 nA at the input on the extracted core, and six trials are
       in Design failures, "Fast frame"
   * - RD4
     - A T-switch whose middle node is parked at a fixed level leaves a
       signal-dependent step in S/H3.
     - medium
     - The middle node follows S/H3's hold node in hold.
     - open: rout_sh3 in signoff/pending
   * - RD5
     - The noise levers cannot reach 30 nA, because M1 is 65 % of S/H1's
       variance and fixed by headroom.
     - low
     - About 40 nA is stated as this architecture's floor at Iref = 10 uA and
       50 ns phases.
     - make noise
   * - RD6
     - BUS floats for the whole of Cj at the level Sj left, and joins S/H1's
       and S/H3's outputs at the Aj edge.
     - low
     - The benches show that the Aj edge settles, or BUS is parked in Cj.
     - the transfer row; each memory's settling figure is open (isolation
       in signoff/pending)
