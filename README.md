# Haicur

Haicur is an 8-bit current-mode cyclic ADC for one column of a column-parallel image sensor with current-output pixels, on SKY130 with 1.8 V devices. It converts a column current of 0 to 10 µA at 500 kS/s, runs from 1.62 to 1.98 V over -20 to 85 C, and needs a 10 µA reference current and a 20 MHz clock.

The conversion is the cyclic algorithm

    I1 = Iin,   bj = 1 when 2 Ij >= Iref,   Ij+1 = 2 Ij - bj Iref

so one LSB is 39.06 nA and the ideal code is floor(256 Iin / Iref). The gain of two needs no matched ratio. S/H1 and S/H2, two nMOS regulated-cascode current memories, store the same current one after the other, and the pMOS memory S/H3 takes their sum. In reset, in IDLE and in the input phases I1 and I2, S/H3 samples its own bias with its output switches open, so its first sum of each conversion starts from that level rather than from wherever the operating point left its hold node. Each memory holds its gate on a MIM capacitor through a transmission-gate switch with a dummy of about half its size that cancels its charge injection. The dummies' widths are tuned against the kit-cell drivers, which raise SB about 0.1 ns before S falls.

The comparator's transimpedance stage and its replica are held in reset, each with its output shorted to its input, from the start of every compare phase until one RC delay (7 to 13 ns over the corners) after S/H3 and the mirror have been steered onto CMP. The charge that S/H3's output and BUS bring from S/H3's sampling level, up to 0.8 V above CMP, is then cleared by a stage of about 4 kOhm instead of through its 1 MOhm feedback resistor. The strobe follows mid-phase through an equal RC delay, so the stage always has half a phase between its release and the strobe. The replica's input carries the same 125 fF that S/H3's output and the mirror put on CMP, and the mirror waits on a copy of the comparator's input stage, 40 to 100 mV below CMP, when it is not in use.

## Block diagram

```
 IIN (pixel: Iin, 200 MOhm, 1 pF) --[IN]--+--[PK]-- PARKC (replica of the nMOS memory)
 ======================== BUS ============+==================================
   |[O1]          |[O2]          |[OX]     |[RX]
 S/H1 mem_n    S/H2 mem_n     S/H3 mem_p --[OC]--+-- CMP: transimpedance stage, StrongARM, SR latch -- Q
   |[P1]          |[P2]          |[P3]            |[RC]
 PARKP          PARKP          PARKN        Iref mirror --[RD]-- park node in the comparator
 bias generator: VBP VBPC VBN VBNC, from the mirror's IBIAS leg
 sequencer (SystemVerilog, sky130_fd_sc_hd) -> kit-cell drivers -> every switch
```

| Block | File | Function |
|---|---|---|
| S/H1, S/H2 | cells/mem_n.spice | nMOS regulated-cascode memory, gate switch with dummy, steering to BUS and PARKP |
| S/H3 | cells/mem_p.spice | pMOS regulated-cascode memory, steering to BUS, CMP and PARKN |
| Core | cells/core.spice | the three memories as one matched block |
| Comparator | cells/cmp.spice | transimpedance stage with a zero-current replica, both reset at the start of each compare phase, StrongARM latch, SR latch, and a copy of the stage's input that parks the Iref mirror |
| Iref mirror | cells/iref.spice | cascoded 1:1 mirror steered to BUS, CMP or the comparator's park node, and the IBIAS leg |
| Bias | cells/bias.spice | cascode bias for the memories' current sources |
| Park | cells/park.spice | column steering and the replica loads PARKC, PARKN, PARKP |
| Drivers | cells/drivers.spice | kit cells from the sequencer's enables to true and complement switch drives, and the comparator's reset and strobe, each one RC delay after its enable |
| Top | cells/haicur.spice | instances, nets and wire loads |
| Sequencer | rtl/haicur_seq.sv | phase counter, bit register, serial and parallel output |
| Model | model/haicur_model.sv, model/fit.tcl | timed real-number model around the sequencer, and its fit from the doubling, offset and mirror benches |
| Sequencer testbenches | tb/haicur_seq_tb.sv, tb/haicur_reset_tb.sv | self-checking testbench of the sequencer around the model's analog part, and the reset test, in Icarus |
| Flow | flow/flow.tcl, flow/constraint.sdc | the sequencer through the kit's stock OpenROAD flow for sky130hd |
| Datasheet | doc/datasheet.rst, scripts/datasheet.tcl, doc/plots | reference manual, with tables and plots generated from a sign-off run |
| Core layout | layout/core.tcl | Magic script that draws the core into build/layout |

## Results

Every figure in the first two tables was printed by `signoff run signoff/haicur.toml` and `signoff run signoff/core.toml` in `make test`, run by `.ci/run` on a clean clone on 2026-12-26 on the tree of commit 212c49c, and doc/datasheet.rst gives the same figures, generated from that run by `make datasheet`. The adc, doubling, rout and offset benches simulate the drawn core from its Magic extraction, and so does the model's fit; every other block (comparator, mirror, bias, park, drivers and the memory loop benches) is simulated from its schematic. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). Open rows are listed with their reasons in signoff/pending, and their attempts in doc/failures.rst.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| codes_typical, codes: worst code error on the eight inputs | at most 1 LSB | 1 | 1 | 0 | extracted core | met |
| codes_midscale: worst code error at 4.945, 4.955 and 4.96 uA | at most 1 LSB | | | 0 | extracted core | met |
| transfer: input-referred error from the last residue | -0.5 to 0.5 LSB | -0.299 to -0.071 | -0.35 to -0.125 | -0.264 to +0.362 | extracted core | met |
| codes_1msps (stretch): worst code error at 1 MS/s | at most 1 LSB | 18 | | | extracted core | missed |
| power at 5 uA | at most 350 uW | 255.8 | | | extracted core | met |
| doubling: worst error over five inputs | at most 20 nA | 11.6 | 19.3 | 21.8 | extracted core | missed at ff_hot |
| core_doubling (signoff/core.toml) | at most 20 nA | 12.0 | 18.7 | 22.3 | extracted core | missed at ff_hot |
| doubling_settling: 50 ns less 100 ns phases | at most 1 nA | | 14 | | extracted core | missed |
| rout_sh1, rout_sh2 | at least 100 MOhm | 145.8 | 112.3 | 139.3 | extracted core | met |
| rout_sh3 | at least 100 MOhm | 104.7 | 80.5 | 93.5 | extracted core | missed at ss_cold, ff_hot |
| offset, 3-sigma bounds of 30 samples, trip in place at the first compare of a frame | -20 to 20 nA | -14.1 to +2.64 | -5.87 to +9.07 | -15.8 to +2.2 | extracted core | met |
| cmp_trip: nominal trip in place | -20 to 20 nA | -4.95 | +2.66 | -6.16 | extracted core | met |
| iref_match, 3-sigma bounds of 30 samples (worst of BUS and CMP at 0.6 to 0.8 V) | -0.16 to 0.16 % | -0.139 to +0.0928 | -0.152 to +0.104 | -0.143 to +0.0829 | schematic | met |
| nmem_sample_pm, nmem_rgc_pm | at least 45 deg | 77.6, 52.1 | 66.5, 53.4 | 76.4, 51.9 | schematic | met |
| pmem_sample_pm, pmem_rgc_pm | at least 45 deg | 65.3, 45.9 | 54, 45.4 | 64.5, 52.1 | schematic | met |
| tia_pm, with CMP's in-place load | at least 45 deg | 59.0 | 52.3 | 67.9 | schematic | met |
| gate_order, steer_order | at least 0.1 ns | 0.369, 0.693 | 0.579, 1.19 | 0.269, 0.525 | schematic | met |
| cmp_recovery: wrong decisions | at most 0 | 0 | 0 | 0 | schematic | met |
| model_dnl: ramp DNL | at most 0.75 LSB | 0.188 | 0.253 | 0.188 | model, fitted on the extracted core | met |
| model_missing: missing codes in the ramp | at most 0 | 0 | 0 | 0 | model, fitted on the extracted core | met |
| model_inl (stretch): ramp INL, end points | at most 1 LSB | 0.129 | 0.157 | 0.108 | model, fitted on the extracted core | met |
| model_agree: model code against transistor code on the eight inputs | at most 1 LSB | 1 | 1 | 1 | model and extracted core | met |
| seq_bench: failed checks of the sequencer's testbench | at most 0 | 0 | | | RTL in Icarus | met |
| seq_reset: outputs unknown after reset | at most 0 | 0 | | | RTL in Icarus | met |
| flow_setup, flow_hold: worst slack at the slow and fast corners (ns) | at least 0 ns | 0.671, 0.202 | | | OpenROAD flow | met |
| flow_route: violations after detailed routing | at most 0 | 0 | | | OpenROAD flow | met |

The three planted faults were caught in the same run: the swapped S/H1 gate drive by rout_sh1, whose bench printed no figure at any corner with it, the full-size nMOS dummy by model_dnl (3.10 to 5.57 LSB over the three corners), and the sequencer's strobe flop clocked on the rising edge by seq_bench (1156 failed checks). The planted layout slip was caught by LVS in signoff/core.toml.

The transfer figure is code + (2 I8 - b8 Iref) / Iref - 256 Iin / Iref, read from the currents of the comparator's feedback devices and of the mirror's RC switch in C8, after the stage has left reset and before the strobe. It shows the systematic error below one code, reference source included. Codes and transfer figures from the same run, at 500 kS/s, with the model's code and transfer figure from the post script of each run:

| Iin (uA) | 0.2 | 1.3 | 2.9 | 4.98 | 5.02 | 6.7 | 8.1 | 9.8 |
|---|---|---|---|---|---|---|---|---|
| ideal | 5 | 33 | 74 | 127 | 128 | 171 | 207 | 250 |
| tt code | 4 | 33 | 74 | 127 | 128 | 171 | 207 | 250 |
| tt transfer (LSB) | -0.299 | -0.167 | -0.1 | -0.228 | -0.11 | -0.071 | -0.098 | -0.233 |
| tt model code | 5 | 33 | 74 | 127 | 128 | 171 | 207 | 250 |
| tt model transfer (LSB) | +0.068 | +0.034 | +0.011 | -0.101 | +0.117 | +0.025 | +0.017 | -0.052 |
| ss_cold code | 4 | 33 | 73 | 127 | 128 | 171 | 207 | 250 |
| ss_cold transfer (LSB) | -0.125 | -0.247 | -0.242 | -0.243 | -0.133 | -0.251 | -0.32 | -0.35 |
| ss_cold model code | 4 | 32 | 73 | 127 | 128 | 171 | 207 | 250 |
| ss_cold model transfer (LSB) | -0.639 | -0.564 | -0.47 | -0.298 | -0.436 | -0.295 | -0.221 | -0.095 |
| ff_hot code | 5 | 33 | 74 | 127 | 128 | 171 | 207 | 250 |
| ff_hot transfer (LSB) | +0.26 | +0.038 | -0.078 | -0.264 | +0.362 | -0.091 | -0.092 | -0.182 |
| ff_hot model code | 5 | 33 | 74 | 127 | 128 | 171 | 207 | 251 |
| ff_hot model transfer (LSB) | +0.434 | +0.39 | +0.355 | +0.214 | +0.466 | +0.351 | +0.334 | +0.246 |

At ff_hot every code now reads the ideal one, and 4.945, 4.955 and 4.96 uA, just below mid-scale, read 126. Before the comparator was held in reset through the steering at the start of each compare phase, it tripped 65 nA below zero in place at ff_hot, so the first bit of 4.98 and 5.02 uA came out one high with transfer figures of +0.70 and +0.63 LSB (Design failures, Trip in place). At ss_cold 0.2 and 2.9 uA read one low, with transfer figures of -0.13 and -0.24 LSB, close to a code edge. The model takes one copy error for the whole chain from two inputs, so it misses the transistors by up to 0.51 LSB of transfer figure at ss_cold, 0.2 uA, and by 0.48 at ff_hot, 4.98 uA. At ff_hot it reads 127 at 4.955 and 4.96 uA, one above the transistors. Power reads 257 to 287 uW over the eight inputs at tt. BUS is 0.71 V at the end of idle at tt, where S/H1 holds it in the reset state.

### Drawn core

![memory core](doc/core_layout.png)

The core is 152.7 x 36.6 um (5,690 um2 in signoff's figure), drawn by layout/core.tcl. Each bias net runs between two VSS tracks. `signoff run signoff/core.toml` in the same clean-clone run passes DRC (KLayout's deck and Magic's full rules), LVS and extraction, and the planted layout slip is caught. On the extracted netlist, with the doubling bench that starts from the reset state, core_doubling reads 0.07 to 22.3 nA over the fifteen points, and misses only at ff_hot and 0.5 uA (22.3 nA), so the drawn core is not signed off.

### Noise estimate

ngspice's devices are silent in transient, so held-current noise is an estimate from .noise. `make noise` runs benches/noise.sp on the schematic core at tt, ss_cold and ff_hot, because the deck's probes need the schematic's device names. The figures below were printed by `make noise` on 2026-12-25 on the tree of commit b820791.

Each memory samples at its top current from what really drives it. S/H1 samples 10 uA from the column in I1, S/H3 samples 20 uA from S/H1 and S/H2 held in Sj, and S/H1 samples S/H3's 20 uA less the mirror's 10 uA in Aj with bj = 1. S/H2 repeats S/H1 in I2 and Bj. A held memory's gate is tied at the level it was written to through a noiseless resistor, so its channel and bias noise reaches BUS while its own hold node is quiet. A term is the noise on the sampling memory's hold node from 3 MHz to 100 GHz, multiplied by its memory transistor's gm once held. The band below 3 MHz, which a memory cancels between sampling and reading, holds 7 to 8 % of the variance from 1 kHz and is left out.

Each cycle's error is halved in every later cycle when it is referred to the input, and in the first cycle S/H1 and S/H2 sample the column rather than S/H3. Over the eight cycles the input-referred variance is therefore 0.5 n_col^2 + 0.333 n_S^2 + 0.167 n_A^2, where n_col is S/H1 sampling the column, n_S is S/H3 sampling in Sj and n_A is S/H1 sampling in Aj.

| Corner | column sampled (uV, nA rms) | S/H3 in Sj (uV, nA rms) | S/H1 in Aj (uV, nA rms) | input-referred (nA rms) | LSB |
|---|---|---|---|---|---|
| tt | 122, 19.6 | 252, 60.8 | 290, 46.7 | 42.3 | 1.08 |
| ss_cold | 94.5, 16.9 | 219, 61.9 | 227, 40.6 | 41.2 | 1.05 |
| ff_hot | 138, 19.5 | 335, 64.3 | 359, 50.6 | 44.7 | 1.14 |

At tt the largest shares of the input-referred variance are M1 of S/H1 and S/H2 (36 %), S/H3's drain bias sink xjb (11 %), S/H3's M1 (9.5 %), xjb of S/H1 and S/H2 (6.3 %) and S/H3's output sink cascode xjac (3.7 %). S/H3's regulating amplifier takes 6 % at tt and 19 % at ff_hot, and the Iref mirror 6 %. The comparator's own noise and the noise that S/H3 and the mirror add during Cj are not in these figures. If the input phases were counted like Aj, the figure would read 51.8, 48.7 and 55.5 nA.

Decoupling VBP and VBN below about 1 MHz was estimated on copies of the netlist at tt (eight 30 x 30 um MIM capacitors from VBP to VDD and two more from VBN to VSS): the input-referred figure moves from 42.3 to 41.8 nA, because the bias generator itself is only 1.8 % of the variance. Most of the bias-source noise comes from the memories' own J transistors, which decoupling cannot filter, so the cells were left unchanged.

### Model

model/haicur_model.sv is a timed real-number model that runs the sequencer's own RTL. Each memory stores its input with a copy error a + b I, holds it with an output conductance g against the level of the phase that reads it, and settles with a time constant tau, so a sampling phase of length T leaves exp(-T/tau) of the previous value. Iref carries the mirror's error and the loss in the reference source's 100 MOhm, the column loses its BUS level over 200 MOhm, and the comparator decides 2 Ij + offset >= Iref. model/fit.tcl fits these at each corner from short runs of the doubling bench (0.5 and 9.5 uA, 50 ns phases only), the offset bench at its nominal sample, which finds the comparator's trip in place at the first compare of a frame, and the mirror bench. The doubling bench sees the three copies in series, so one copy error is fitted and given to every memory. The model bench then converts a ramp of 16 points a code over every code, and every adc run's post script fits the model at its own corner and converts its own input (model_agree). The table was printed by `make model NOISE=tt:42.3,ss_cold:41.2,ff_hot:44.7` on 2026-12-26 on the tree of commit 212c49c, with the drawn core extracted.

| Corner | DNL (LSB) | INL, end points (LSB) | missing codes | a (nA) | b (ppm) | g, nMOS (nS) | g, S/H3 (nS) | tau, nMOS (ns) | tau, S/H3 (ns) | offset (nA) | Iref (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.188 | 0.129 | 0 | -2.04 | -291 | 15.6 | -0.06 | 5.24 | 1.30 | 5.55 | 9.9893 |
| ss_cold | 0.253 | 0.157 | 0 | -7.54 | +571 | 15.2 | 10.1 | 5.05 | 5.70 | -2.41 | 9.9891 |
| ff_hot | 0.188 | 0.108 | 0 | -4.42 | -308 | 25.8 | -8.74 | 5.10 | 0.96 | 6.68 | 9.9891 |

The conductances are read 30 to 48 ns after a 0.2 V step of the held output, the interval a phase gives, while the bias nodes still recover from the step, so they differ from the rout bench's figures and can read negative. tau is the mean of the two inputs, although it depends on the current (S/H1 reads 3.2 ns at 9.5 uA and 7.2 ns at 0.5 uA at tt).

With the held-current noise estimate above added to each stored sample (seeded, 1000 conversions an input), the model gives these shares of conversions, an estimate like the noise itself:

| Corner | sigma (nA) | ideal code | one code off | two codes off | three or more |
|---|---|---|---|---|---|
| tt | 42.3 | 0.34 to 0.38 | 0.42 to 0.47 | 0.15 to 0.18 | 0.02 to 0.03 |
| ss_cold | 41.2 | 0.23 to 0.45 | 0.39 to 0.48 | 0.14 to 0.24 | 0.02 to 0.10 |
| ff_hot | 44.7 | 0.28 to 0.35 | 0.43 to 0.48 | 0.17 to 0.21 | 0.03 to 0.05 |

The ranges span the eight locked inputs; ss_cold is worst at 0.2 uA, where the model's systematic error is largest. So at about 1.1 LSB rms of held-current noise only about a third of conversions read the ideal code. Added to the quantisation noise of 0.29 LSB rms, 1.08 LSB rms gives about 1.12 LSB rms in all, an effective resolution of about 6 bits at tt until the noise is lowered.

### Sequencer

rtl/haicur_seq.sv is checked in Icarus by two testbenches around the model's analog part with ideal parameters, so that every code is floor(256 Iin / Iref). tb/haicur_seq_tb.sv holds its own copy of the phase table and checks every enable in every period, the strobe at mid-phase in each Cj, each bit on dout with dvalid, the code and eoc, over 64 codes in normal and fast frames, back-to-back conversions, run falling and fast changing mid-conversion, and reset asserted mid-conversion. tb/haicur_reset_tb.sv asserts reset at time zero and at 200 seeded points, on and between clock edges, and counts every output bit that is x or z after reset. The flow takes the sequencer through OpenROAD-flow-scripts for sky130hd at 32 MHz with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty and a 5 % derate in flow/constraint.sdc, and reads the slack of each corner from the routed layout with its parasitics, one corner loaded at a time. The figures below were printed by the logic and flow benches in the clean-clone run that gave the results above.

| Figure | Value |
|---|---|
| testbench checks, failures | 11679, 0 |
| reset points, outputs unknown after reset | 201, 0 |
| setup slack, slow and fast (ns) | 0.671, 1.36 |
| hold slack, slow and fast (ns) | 0.213, 0.202 |
| route violations | 0 |
| cells, cell area (fill and taps left out) | 181, 2076 um2 |
| die | 75.5 x 75.5 um |
| power at tt, 32 MHz, inputs toggling at a tenth of the clock | 210.1 uW |

About 100 uW of the sequencer's power is its clock tree and the flops' clock pins. The flow was not run at 20 MHz. The planted slip in the sequencer, its strobe flop clocked on the rising edge, makes the testbench count 1156 failures.

## Set-up

The machine must have ngspice 45 with its XSPICE code models and d_cosim for Icarus, Icarus Verilog 13, Magic, Netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`, and the SKY130A PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages that the project uses (make, tcl, tcllib, gnuplot-nox) and stops with a message that names any other tool that is missing.

    make typ              # whole ADC at tt, the eight locked inputs; make typ IIN=5.3u converts one
    make test             # the project's own tests, the pending list, then signoff run on each configuration

| Target | What it does |
|---|---|
| `make typ` | converts at tt and prints code, ideal code and transfer figure for each input |
| `make layout` | draws the core with layout/core.tcl and runs `signoff run signoff/core.toml` (DRC, LVS, extraction, core_doubling) |
| `make corners` | every bench at every corner with the mismatch samples, tables in build/corners/spec |
| `make crossings` | each block's shortest bench at the corner crossings (CORNERS=name,... picks some) |
| `make noise` | the held-current noise estimate below |
| `make model` | fits the model at tt, ss_cold and ff_hot and prints its ramp DNL, INL, missing codes and parameters (CORNER=name picks one, NOISE=tt:42.3,... adds the code spread under held-current noise) |
| `make logic` | the sequencer's self-checking testbench and reset test in build/logic, then the OpenROAD flow in build/flow, with their figures |
| `make datasheet` | the plots and generated tables of doc/datasheet.rst, from the sign-off run that `make test` leaves in build/signoff (FROM=DIR reads another run tree) |

`scripts/layout_plot.py` ($PYTHON_EXE, which has KLayout's module) makes doc/core_layout.png from the built GDS, and `make datasheet` runs it when that GDS is there.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). `make test` ends with `signoff run` on signoff/core.toml, the drawn core, and on signoff/haicur.toml, the converter, which run every bench at the tt, ss_cold and ff_hot corners and hold each figure to the specification's limits in the two locked limits files. Each run's last line gives its verdict, and only SIGNOFF PASS is signed off. A row or part that is not met or not built yet is listed, with its reason, in signoff/pending, which `make test` prints. While that list has entries, the verdict is SIGNOFF OPEN at best.
