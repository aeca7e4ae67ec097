# Haicur

Haicur is an 8-bit current-mode cyclic ADC for one column of a column-parallel image sensor with current-output pixels, on SKY130 with 1.8 V devices. It converts a column current of 0 to 10 µA at 500 kS/s, runs from 1.62 to 1.98 V over -20 to 85 C, and needs a 10 µA reference current and a 20 MHz clock.

The conversion is the cyclic algorithm

    I1 = Iin,   bj = 1 when 2 Ij >= Iref,   Ij+1 = 2 Ij - bj Iref

so one LSB is 39.06 nA and the ideal code is floor(256 Iin / Iref). The gain of two needs no matched ratio. S/H1 and S/H2, two nMOS regulated-cascode current memories, store the same current one after the other, and the pMOS memory S/H3 takes their sum. Each memory holds its gate on a MIM capacitor through a transmission-gate switch with a half-size dummy that cancels its charge injection.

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

RESULTS_TABLE

## Set-up

The machine must have ngspice 45 with its XSPICE code models and d_cosim for Icarus, Icarus Verilog 13, and the SKY130A PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages that the project uses (make, tcl, tcllib) and stops with a message that names any other tool that is missing.

    make typ              # whole ADC at tt, the eight locked inputs; make typ IIN=5.3u converts one
    make test             # the project's own tests, the pending list, then signoff run

`make corners` runs every bench at every corner with the mismatch samples. `make layout`, `make model`, `make logic` and `make datasheet` stop with a message until their parts are built.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). `make test` ends with `signoff run signoff/haicur.toml`, which runs every bench at the tt, ss_cold and ff_hot corners and holds each figure to the specification's limits in signoff/haicur.limits.toml. Its last line gives the verdict, and only SIGNOFF PASS is signed off. A row or part that is not met or not built yet is listed, with its reason, in signoff/pending, which `make test` prints. While that list has entries, the verdict is SIGNOFF OPEN at best.
