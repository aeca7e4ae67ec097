# Haicur

Haicur is an 8-bit current-mode cyclic ADC for one column of a column-parallel image sensor with current-output pixels, on SKY130 with 1.8 V devices. It converts a column current of 0 to 10 µA at 500 kS/s, runs from 1.62 to 1.98 V over -20 to 85 C, and needs a 10 µA reference current and a 20 MHz clock.

The conversion is the cyclic algorithm

    I1 = Iin,   bj = 1 when 2 Ij >= Iref,   Ij+1 = 2 Ij - bj Iref

so one LSB is 39.06 nA and the ideal code is floor(256 Iin / Iref). The gain of two needs no matched ratio. S/H1 and S/H2, two nMOS regulated-cascode current memories, store the same current one after the other, and the pMOS memory S/H3 takes their sum. Each memory holds its gate on a MIM capacitor through a transmission-gate switch with a dummy of about half its size that cancels its charge injection (0.55 of the switch in S/H1 and S/H2, where the hold node takes more than half of the channel charge).

## Block diagram

```
 IIN (pixel: Iin, 200 MOhm, 1 pF) --[IN]--+--[PK]-- PARKC (replica of the nMOS memory)
 ======================== BUS ============+==================================
   |[O1]          |[O2]          |[OX]     |[RX]
 S/H1 mem_n    S/H2 mem_n     S/H3 mem_p --[OC]--+-- CMP: transimpedance stage, StrongARM, SR latch -- Q
   |[P1]          |[P2]          |[P3]            |[RC]
 PARKP          PARKP          PARKN        Iref mirror --[RD]-- PARKP
 bias generator: VBP VBPC VBN VBNC, from the mirror's IBIAS leg
 sequencer (SystemVerilog, sky130_fd_sc_hd) -> kit-cell drivers -> every switch
```

| Block | File | Function |
|---|---|---|
| S/H1, S/H2 | cells/mem_n.spice | nMOS regulated-cascode memory, gate switch with dummy, steering to BUS and PARKP |
| S/H3 | cells/mem_p.spice | pMOS regulated-cascode memory, steering to BUS, CMP and PARKN |
| Core | cells/core.spice | the three memories as one matched block |
| Comparator | cells/cmp.spice | transimpedance stage with a zero-current replica, StrongARM latch, SR latch |
| Iref mirror | cells/iref.spice | cascoded 1:1 mirror steered to BUS, CMP or PARKP, and the IBIAS leg |
| Bias | cells/bias.spice | cascode bias for the memories' current sources |
| Park | cells/park.spice | column steering and the replica loads PARKC, PARKN, PARKP |
| Drivers | cells/drivers.spice | kit cells from the sequencer's enables to true and complement switch drives |
| Top | cells/haicur.spice | instances, nets and wire loads |
| Sequencer | rtl/haicur_seq.sv | phase counter, bit register, serial and parallel output |

## Results

Every figure below was printed by `signoff run signoff/haicur.toml` on 2026-12-24, on the schematic (no block is drawn yet), with the cells of the commit that added this table. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). Open rows are listed with their reasons in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| codes_typical, codes: worst code error on the eight inputs | at most 1 LSB | 1 | 1 | 1 | met |
| codes_1msps (stretch): worst code error at 1 MS/s | at most 1 LSB | 12 | | | missed |
| power at 5 uA | at most 350 uW | 209 | | | met |
| doubling: worst error over five inputs | at most 20 nA | 7.8 | 14.7 | 10.9 | met |
| rout_sh1, rout_sh2 | at least 100 MOhm | 139 | 111 | 128 | met |
| rout_sh3 | at least 100 MOhm | 136 | 106 | 112 | met |
| offset, 3-sigma bounds of 30 samples | within 20 nA | -16.2, +18.5 | -14.7, +16.3 | -24.5, +27.6 | missed at ff_hot |
| nmem_sample_pm | at least 45 deg | 69.1 | 57.8 | 67.2 | met |
| nmem_rgc_pm | at least 45 deg | 52.5 | 53.7 | 52.6 | met |
| pmem_sample_pm | at least 45 deg | 63.6 | 52.7 | 64.7 | met |
| pmem_rgc_pm | at least 45 deg | 61.7 | 60.6 | 66.7 | met |
| tia_pm | at least 45 deg | 68.2 | 58.9 | 79.2 | met |
| iref_match, 3-sigma bounds of 30 samples | within 0.16 % | -0.62, +0.52 | -0.69, +0.60 | -0.58, +0.45 | missed |
| gate_order: S/H3 closes after S/H2 opens | at least 0.1 ns | 0.38 | 0.59 | 0.28 | met |
| steer_order: park closes before bus opens | at least 0.1 ns | 0.74 | 1.27 | 0.56 | met |
| cmp_recovery: wrong decisions in the step sequence | 0 | 0 | 0 | 0 | met |
| model, sequencer bench, reset test, flow | | | | | not built |

Codes from the same run, at 500 kS/s:

| Iin (uA) | 0.2 | 1.3 | 2.9 | 4.98 | 5.02 | 6.7 | 8.1 | 9.8 |
|---|---|---|---|---|---|---|---|---|
| ideal | 5 | 33 | 74 | 127 | 128 | 171 | 207 | 250 |
| tt | 5 | 33 | 74 | 128 | 129 | 172 | 208 | 251 |
| ss_cold | 5 | 33 | 74 | 128 | 129 | 172 | 208 | 251 |
| ff_hot | 5 | 33 | 74 | 128 | 129 | 172 | 208 | 251 |

The codes above mid-scale read one high at every corner, which places the converter's input-referred error near +20 to +28 nA there. Supply power over a conversion at tt is 208 to 234 uW over the eight inputs (the sequencer's own power will come from the flow's report). BUS stays between 1.08 and 1.24 V while S/H3 samples and between 0.69 and 0.78 V in the residue phases at tt, and CMP between 0.37 and 0.84 V in the compare phases. Held-current noise has not been estimated yet.

## Set-up

The machine must have ngspice 45 with its XSPICE code models and d_cosim for Icarus, Icarus Verilog 13, and the SKY130A PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages that the project uses (make, tcl, tcllib) and stops with a message that names any other tool that is missing.

    make typ              # whole ADC at tt, the eight locked inputs; make typ IIN=5.3u converts one
    make test             # the project's own tests, the pending list, then signoff run

`make corners` runs every bench at every corner with the mismatch samples. `make layout`, `make model`, `make logic` and `make datasheet` stop with a message until their parts are built.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). `make test` ends with `signoff run signoff/haicur.toml`, which runs every bench at the tt, ss_cold and ff_hot corners and holds each figure to the specification's limits in signoff/haicur.limits.toml. Its last line gives the verdict, and only SIGNOFF PASS is signed off. A row or part that is not met or not built yet is listed, with its reason, in signoff/pending, which `make test` prints. While that list has entries, the verdict is SIGNOFF OPEN at best.
