=================
Haicur datasheet
=================

Haicur is an 8-bit current-mode cyclic ADC for one column of a column-parallel image sensor with current-output pixels. It is built on SKY130 with 1.8 V devices, converts a column current of 0 to 10 µA at 500 kS/s from a 20 MHz clock and a 10 µA reference current, and runs from 1.62 to 1.98 V over -20 to 85 C.

Each conversion runs the cyclic algorithm

.. math::

   I_1 = I_{in}, \qquad b_j = 1 \text{ when } 2 I_j \ge I_{ref}, \qquad I_{j+1} = 2 I_j - b_j I_{ref}

so one LSB is 39.06 nA and the ideal code is floor(256 Iin / Iref). Three regulated-cascode current memories carry the residue. S/H1 and S/H2 (nMOS) store the same current one after the other, and S/H3 (pMOS) takes their sum, so the gain of two needs no matched device or capacitor ratio. A comparator with a transimpedance stage, held in reset while the steering settles, a clocked StrongARM latch and an SR latch decides each bit, and a cascoded 1:1 mirror of IREF subtracts the reference. The sequencer is synthesisable SystemVerilog on the kit's sky130_fd_sc_hd cells, and kit-cell drivers turn its enables into true and complement switch drives.

Pinout
======

The analog top cell (haicur) is driven by the sequencer's enables.

.. list-table::
   :header-rows: 1
   :widths: 14 10 28 48

   * - Name
     - Direction
     - Level
     - Function
   * - IIN
     - input
     - 0 to 10 µA into the pin, near the nMOS memories' sampling level (BUS reads 0.71 V at tt in idle)
     - column current from the pixel, steered to a replica load (PARKC) outside the input phases
   * - IREF
     - input
     - 10 µA into the pin, at the level of the mirror's diode-connected input stack
     - reference current, which sets full scale without trim
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - analog and driver supply
   * - VSS
     - supply
     - 0 V
     - ground and substrate
   * - EN0 to EN14
     - input
     - 1.8 V CMOS
     - switch enables from the sequencer's en[14:0], in the order S1 O1 P1 S2 O2 P2 S3 OX OC P3 RX RC RD IN PK
   * - EN15
     - input
     - 1.8 V CMOS
     - comparator strobe from the sequencer's en[15]
   * - Q
     - output
     - 1.8 V CMOS
     - comparator decision, high when 2 Ij is at least Iref; drives the sequencer's cmp

The sequencer (haicur_seq) has these ports.

.. list-table::
   :header-rows: 1
   :widths: 14 10 28 48

   * - Name
     - Direction
     - Level
     - Function
   * - clk
     - input
     - 1.8 V CMOS
     - 20 MHz for the normal frame, 32 MHz for the fast frame
   * - rst_n
     - input
     - 1.8 V CMOS
     - asynchronous reset, active low
   * - run
     - input
     - 1.8 V CMOS
     - starts conversions from IDLE; while high, frames follow each other without a gap
   * - fast
     - input
     - 1.8 V CMOS
     - selects the fast frame, read at the start of each frame
   * - cmp
     - input
     - 1.8 V CMOS
     - comparator decision (Q)
   * - en[15:0]
     - output
     - 1.8 V CMOS
     - switch enables and strobe (EN0 to EN15)
   * - dout
     - output
     - 1.8 V CMOS
     - serial result, most significant bit first
   * - dvalid
     - output
     - 1.8 V CMOS
     - high for one period with each bit on dout
   * - code[7:0]
     - output
     - 1.8 V CMOS
     - parallel result, held until the next conversion ends
   * - eoc
     - output
     - 1.8 V CMOS
     - high for one period when code is updated

Sequence
========

A normal frame is 40 clock periods of 50 ns. The input phases are five periods long, because the 1 pF column must settle through the sampling memory. Every other phase is one period.

.. list-table::
   :header-rows: 1
   :widths: 10 8 17 17 20 14 14

   * - Phase
     - Periods
     - S/H1
     - S/H2
     - S/H3
     - Iref
     - Comparator
   * - I1
     - 5
     - samples IIN from BUS
     - parked
     - samples its own bias, isolated
     - parked
     - in reset
   * - I2
     - 5
     - parked
     - samples IIN
     - samples its own bias, isolated
     - parked
     - in reset
   * - Sj (8)
     - 1
     - drives BUS
     - drives BUS
     - samples 2 Ij from BUS
     - parked
     - in reset
   * - Cj (8)
     - 1
     - parked
     - parked
     - drives CMP
     - CMP
     - leaves reset one RC delay in, strobed one RC delay after mid-phase, bj registered at its end
   * - Aj (7)
     - 1
     - samples 2 Ij - bj Iref
     - parked
     - drives BUS
     - BUS if bj, else parked
     - in reset
   * - Bj (7)
     - 1
     - parked
     - samples 2 Ij - bj Iref
     - drives BUS
     - BUS if bj, else parked
     - in reset

The order is I1 I2, then S1 C1 A1 B1 through S7 C7 A7 B7, then S8 C8.

Operation
=========

Normal frame
------------

After reset the sequencer is in IDLE, which holds the I1 state without the input switch. S/H1 samples its own bias on BUS, so BUS never floats, and S/H3 samples its own bias with its output switches open, so that its first sum starts from a defined level. A rising clock edge with run high starts I1. While run stays high, each frame is followed directly by the I1 of the next. When run is low at the end of C8, the sequencer returns to IDLE.

After power-up the reference mirror settles to within 0.05 % in 7.2 to 8.6 µs, and conversions that end before then are not valid. Its gate, tens of pF, charges from IREF itself. These figures come from the start-up bench (benches/startup.sp, ``signoff sim signoff/haicur.toml startup`` at tt, ss_cold and ff_hot on the extracted core, and in ``make corners``). The bench ramps VDD, the reference and the column from zero in 1 µs and holds the converter in reset. The mirror's output then comes within 0.05 % of its settled current 6.2 to 7.6 µs after VDD has settled, or 7.2 to 8.6 µs from the start of the ramp. 3 µs after VDD has settled it is still 11 to 19 % low.

Every gate switch opens at the clock edge. Steering switches follow through kit delay cells, close before open, so a held memory never floats and a memory leaves BUS only after its successor has joined. The strobe enable (EN15) rises at the falling clock edge in each Cj, 25 ns into the phase, and falls at the end of the phase. The drivers hold the comparator's transimpedance stage and its replica in reset, each with its output shorted to its input, outside Cj and until one RC delay after Cj's enable, and pass the strobe on after an equal RC delay, 9.4, 13.4 and 7.1 ns at tt, ss_cold and ff_hot. The stage therefore has half a phase from its release to the strobe, while the charge that S/H3's output and BUS bring from S/H3's sampling level is cleared by the stage in reset. When the mirror is not steered to BUS or CMP it is parked on a copy of the comparator's input stage, 40 to 100 mV below CMP's level.

Output timing
-------------

The outputs dout, dvalid, code and eoc change on the rising clock edge. The edge that ends Cj registers bj, puts it on dout and raises dvalid for one period, so each bit is valid during the Aj that follows (during I1 of the next frame, or IDLE, for b8). The first bit is the most significant. The edge that ends C8 also loads code[7:0] and raises eoc for one period. code then holds until the next C8 ends. In reset, dout, dvalid, code and eoc are low.

Fast frame
----------

With fast high, a frame is 32 periods of 31.25 ns at 32 MHz (1 MS/s), with one-period input phases. The column is then pre-settled on PARKC, and the comparator's stage again has half a phase, 15.6 ns, from its release to the strobe. The fast frame is a stretch mode and does not convert within 1 LSB yet. At tt it reads 5 to 18 LSB high (``codes_1msps`` under Electrical characteristics), because the column is kicked at each input edge and S/H1 and S/H2 store 132 to 813 nA too much in one period. The cause and six trials are given in Design failures, section Fast frame.

Electrical characteristics
==========================

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The reference is 10 µA from a 100 MOhm source, and the column is a 200 MOhm, 1 pF Norton source.

.. include:: datasheet_tables.rst
   :start-after: .. part: characteristics
   :end-before: .. part: open

Noise
=====

The figures in this section are an estimate, because ngspice's devices are silent in transient and every row above is judged on noiseless runs. The noise figures were printed by ``make noise`` on the schematic core, on the tree of commit b820791, and the code fractions by ``make model NOISE=tt:42.3,ss_cold:41.2,ff_hot:44.7`` with the drawn core extracted, on the tree of commit 29dcc2e.

Each memory samples at its top current from what really drives it. S/H1 samples 10 µA from the column in I1, S/H3 samples 20 µA from S/H1 and S/H2 in Sj, and S/H1 samples S/H3's 20 µA less the mirror's 10 µA in Aj. S/H2 repeats S/H1 in I2 and Bj. A held memory's gate is tied at its written level through a noiseless resistor, so its channel and bias noise reaches BUS while its own hold node is quiet. Each term is the noise on the sampling memory's hold node from 3 MHz to 100 GHz, multiplied by its memory transistor's gm once held. The band below 3 MHz, which a memory cancels between sampling and reading, holds 7 to 8 % of the variance and is left out.

Referred to the input, each cycle's error is halved in every later cycle, and in the first cycle S/H1 and S/H2 sample the column. Over the eight cycles the input-referred variance is therefore

.. math::

   \sigma_{in}^2 = 0.5\, n_{col}^2 + 0.333\, n_S^2 + 0.167\, n_A^2

where n_col is S/H1 sampling the column, n_S is S/H3 sampling in Sj and n_A is S/H1 sampling in Aj.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 18 10

   * - Corner
     - column sampled (µV, nA rms)
     - S/H3 in Sj (µV, nA rms)
     - S/H1 in Aj (µV, nA rms)
     - input-referred (nA rms)
     - LSB
   * - tt
     - 122, 19.6
     - 252, 60.8
     - 290, 46.7
     - 42.3
     - 1.08
   * - ss_cold
     - 94.5, 16.9
     - 219, 61.9
     - 227, 40.6
     - 41.2
     - 1.05
   * - ff_hot
     - 138, 19.5
     - 335, 64.3
     - 359, 50.6
     - 44.7
     - 1.14

The comparator's own noise and the noise that S/H3 and the mirror add during Cj are not in these figures. At tt the largest shares of the input-referred variance are M1 of S/H1 and S/H2 (36 %), S/H3's drain bias sink (11 %) and S/H3's M1 (9.5 %).

With this noise added to each stored sample of the model (seeded, 1000 conversions at each of the eight locked inputs), the conversions read the ideal code, or one, two, or three or more codes from it, in these fractions. The ranges span the eight inputs.

.. list-table::
   :header-rows: 1
   :widths: 12 12 19 19 19 19

   * - Corner
     - sigma (nA)
     - ideal code
     - one code off
     - two codes off
     - three or more
   * - tt
     - 42.3
     - 0.33 to 0.37
     - 0.44 to 0.48
     - 0.15 to 0.18
     - 0.02 to 0.03
   * - ss_cold
     - 41.2
     - 0.23 to 0.46
     - 0.38 to 0.48
     - 0.14 to 0.24
     - 0.02 to 0.10
   * - ff_hot
     - 44.7
     - 0.27 to 0.35
     - 0.40 to 0.48
     - 0.17 to 0.21
     - 0.03 to 0.05

At about 1.1 LSB rms of held-current noise, only about a third of conversions read the ideal code. With the quantisation noise of 0.29 LSB rms, the total at tt is about 1.12 LSB rms, an effective resolution of about 6 bits.

Power
=====

The converter draws |power_5u| at tt with 5 µA at its input (mean over one frame, from the power row), and |power_range| over the eight locked inputs at tt. These figures cover the analog blocks and the kit-cell drivers on VDD, simulated on the extracted core. The sequencer runs in ngspice's d_cosim there, so its power is not included. Its own power, from the flow's report on the routed layout at tt, 1.8 V and 32 MHz with every input toggling at a tenth of the clock rate, is |sequencer_power|. About 100 µW of that is the clock tree and the flops' clock pins, which no input activity changes. The flow was not run at the normal frame's 20 MHz, where the dynamic power falls about in proportion to the clock.

Area
====

The drawn core (the three memories with their switches, dummies and hold capacitors) is 152.7 x 36.6 µm, |core_area| in the figure of ``signoff run signoff/core.toml``. The sequencer's routed area, from the flow's report, is |sequencer_area|. The comparator, mirror, bias, park and driver blocks are not drawn yet, so the converter's total area is not known.

Plots
=====

.. figure:: transfer.png

   Transfer figure at the eight locked inputs and three corners, transistors (filled) and model (open), with the limit of 0.5 LSB. The figure is code + (2 I8 - b8 Iref) / Iref - 256 Iin / Iref, read from the residue late in C8, and shows the systematic error below one code. The inputs between the points were not converted.

.. figure:: model_dnl.png

   DNL of the model over every code at each corner, from a ramp of 16 points a code. The model is fitted at each corner from short runs of the doubling bench on the extracted core, the offset bench and the mirror bench.

.. figure:: model_inl.png

   INL of the model over every code at each corner, against the line through the end points, from the same ramp.

.. figure:: conversion.png

   One conversion at tt and 5.02 µA on the extracted core: BUS and CMP above, the hold nodes of S/H1, S/H2 and S/H3 below, with the phases marked. Time runs from the first clock edge of the measured frame, which follows two idle periods after reset.

.. figure:: core_layout.png

   The drawn core, made by scripts/layout_plot.py from the GDS that layout/core.tcl builds.

Open rows
=========

.. include:: datasheet_tables.rst
   :start-after: .. part: open
