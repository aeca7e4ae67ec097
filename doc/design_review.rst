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
     - The schematic carries 10 aF from each hold node to its output, and the
       layout shields the hold node.
     - rout rows (the extracted core once it is drawn)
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
     - adc bench, co-simulation smoke deck, flow slack (pending)

While the fixes were applied it was found that BUS could float for a few
nanoseconds between a held memory leaving it and the next one joining. Gate
switches now move at the clock edge and steering follows 1 to 2 ns later,
close before open. The adc bench and the doubling row cover it.
