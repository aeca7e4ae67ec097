haicur adc bench, one conversion of the whole converter with the co-simulated sequencer
.param iin=5u fs=500e3 reference=10u
.param fast={fs > 750e3 ? 1 : 0}
.param input_periods={fast ? 1 : 5}
.param frame_periods={30 + 2 * input_periods}
.param period={1 / (frame_periods * fs)}
* a fast frame has one-period input phases, so the frame before it pre-settles the column as in continuous conversion
.param settle_frames={fast}
* the converter idles two periods after reset, so the measured frame is the first one after idle
.param idle_periods=2
.option num_threads=1 klu
.include "cells/core.spice"
.include "cells/haicur.spice"

* supplies, the clock buffer on its own bench supply
vvdd VDD VSS {vdd}
vvss VSS 0 0
vclock_supply vdd_clock 0 {vdd}

* pixel column: norton source of 200 MOhm and 1 pF
iin VSS IIN {iin}
rcolumn IIN VSS 200meg
ccolumn IIN VSS 1p

* reference: 10 uA into the pin from a 100 MOhm norton source
iref VSS IREF {reference}
rref IREF VSS 100meg

* clock with 0.5 ns edges through a kit buffer, first rising edge one period in
vclock clock_source VSS pulse(0 {vdd} {period} 0.5n 0.5n {period / 2 - 0.5n} {period})
rclock clock_source clock_in 50
xclock clock_in VSS VSS vdd_clock vdd_clock clock sky130_fd_sc_hd__buf_4

* reset, run and frame select
vreset reset_n VSS pwl(0 0 {0.2 * period} 0 {0.2 * period + 0.5n} {vdd})
vrun run VSS pwl(0 0 {(idle_periods + 0.3) * period} 0 {(idle_periods + 0.3) * period + 0.5n} {vdd})
vfast fast VSS {fast * vdd}

* sequencer in icarus, every bridge delay and edge set
abridge_in [clock reset_n run fast q] [clock_d reset_d run_d fast_d q_d] to_digital
.model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p

asequencer [clock_d reset_d run_d fast_d q_d]
+ [en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d
+ dout_d dvalid_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d eoc_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/haicur_cosim.vvp"] delay=0.3n

abridge_enables [en0_d en1_d en2_d en3_d en4_d en5_d en6_d en7_d en8_d en9_d en10_d en11_d en12_d en13_d en14_d en15_d]
+ [en0_r en1_r en2_r en3_r en4_r en5_r en6_r en7_r en8_r en9_r en10_r en11_r en12_r en13_r en14_r en15_r] to_analog
abridge_out [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d eoc_d]
+ [code7 code6 code5 code4 code3 code2 code1 code0 eoc] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=0.1n t_fall=0.1n

* enables reach the drivers through kit cells, as they would from the sequencer's flops
* the co-simulated sequencer sends the enables that are high in reset (S1 O1 P2 S3 RD PK) inverted,
* because the operating point is taken before its first event, so those pass through inverters
xen0 en0_r VSS VSS VDD VDD en0 sky130_fd_sc_hd__inv_1
xen1 en1_r VSS VSS VDD VDD en1 sky130_fd_sc_hd__inv_1
xen2 en2_r VSS VSS VDD VDD en2 sky130_fd_sc_hd__buf_1
xen3 en3_r VSS VSS VDD VDD en3 sky130_fd_sc_hd__buf_1
xen4 en4_r VSS VSS VDD VDD en4 sky130_fd_sc_hd__buf_1
xen5 en5_r VSS VSS VDD VDD en5 sky130_fd_sc_hd__inv_1
xen6 en6_r VSS VSS VDD VDD en6 sky130_fd_sc_hd__inv_1
xen7 en7_r VSS VSS VDD VDD en7 sky130_fd_sc_hd__buf_1
xen8 en8_r VSS VSS VDD VDD en8 sky130_fd_sc_hd__buf_1
xen9 en9_r VSS VSS VDD VDD en9 sky130_fd_sc_hd__buf_1
xen10 en10_r VSS VSS VDD VDD en10 sky130_fd_sc_hd__buf_1
xen11 en11_r VSS VSS VDD VDD en11 sky130_fd_sc_hd__buf_1
xen12 en12_r VSS VSS VDD VDD en12 sky130_fd_sc_hd__inv_1
xen13 en13_r VSS VSS VDD VDD en13 sky130_fd_sc_hd__buf_1
xen14 en14_r VSS VSS VDD VDD en14 sky130_fd_sc_hd__inv_1
xen15 en15_r VSS VSS VDD VDD en15 sky130_fd_sc_hd__buf_1

* converter
xadc IIN IREF VDD VSS en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 q haicur

* the decision drives a kit-cell input, as it would the sequencer's flop
xqload q VSS VSS VDD VDD q_load sky130_fd_sc_hd__buf_1

.csparam period={period}
.csparam input_periods={input_periods}
.csparam frame_periods={frame_periods}
.csparam settle_frames={settle_frames}
.csparam idle_periods={idle_periods}
.csparam vdd_value={vdd}
.csparam iref_value={reference}

* residue after the last bit: the net current that the comparator's feedback devices take from CMP,
* and the mirror's current through its RC switch, both blocks that stay schematic
.save @m.xadc.xcmp.xtia.xmcn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xadc.xcmp.xtia.xmcp.msky130_fd_pr__nfet_01v8_lvt[id]
.save @r.xadc.xcmp.xtia.xrf.rbody[i]
.save @m.xadc.xiref.xscn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xadc.xiref.xscp.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
save i(vvdd) v(xadc.BUS) v(xadc.CMP) v(xadc.xcore.xsh1_hold) v(xadc.xcore.xsh2_hold) v(xadc.xcore.xsh3_hold) code7 code6 code5 code4 code3 code2 code1 code0 eoc
let start = (1 + idle_periods + settle_frames * frame_periods) * period
let stop = start + (frame_periods + 0.6) * period
* the XSPICE devices would cut trtol to 1 for the whole circuit and nearly double the time steps,
* while the default of 7 keeps every code and transfer figure. A 1 ns maximum step moves the residue
* by 0.02 LSB, so the step stays at 0.5 ns
set xtrtol=7
tran 0.5n $&stop

* waveforms of the whole run, reset and idle included, for the datasheet's plot of the measured frame
set wr_singlescale
set wr_vecnames
wrdata wave.data v(xadc.BUS) v(xadc.CMP) v(xadc.xcore.xsh1_hold) v(xadc.xcore.xsh2_hold) v(xadc.xcore.xsh3_hold)

* bus at the end of idle
let idle_time = (idle_periods + 0.9) * period
meas tran bus_idle_v find v(xadc.BUS) at=$&idle_time

* code word half a period after the frame's last edge, while eoc is high
let read_time = start + (frame_periods + 0.5) * period
meas tran eoc_v find v(eoc) at=$&read_time
meas tran code7_v find v(code7) at=$&read_time
meas tran code6_v find v(code6) at=$&read_time
meas tran code5_v find v(code5) at=$&read_time
meas tran code4_v find v(code4) at=$&read_time
meas tran code3_v find v(code3) at=$&read_time
meas tran code2_v find v(code2) at=$&read_time
meas tran code1_v find v(code1) at=$&read_time
meas tran code0_v find v(code0) at=$&read_time

* residue currents in C8 before the strobe, once the stage has left reset. The strobe comes one rc delay,
* 7 to 13 ns, after mid-phase, and the latch's kick then lasts into the end of the phase, longer than a
* fast frame's C8. 1 nA left of the stage's settling moves the transfer figure by 0.0001 LSB
let net = @m.xadc.xcmp.xtia.xmcp.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xadc.xcmp.xtia.xmcn.msky130_fd_pr__nfet_01v8_lvt[id] - @r.xadc.xcmp.xtia.xrf.rbody[i]
let mirror = @m.xadc.xiref.xscn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xadc.xiref.xscp.msky130_fd_pr__pfet_01v8_lvt[id]
let tail_from = start + (frame_periods - 0.58) * period
let tail_to = start + (frame_periods - 0.4) * period
meas tran residue_net_a avg net from=$&tail_from to=$&tail_to
meas tran residue_mirror_a avg mirror from=$&tail_from to=$&tail_to
let net_na = residue_net_a * 1e9
let mirror_na = residue_mirror_a * 1e9

* mean supply power over the frame
let frame_end = start + frame_periods * period
meas tran supply_a avg i(vvdd) from=$&start to=$&frame_end
let power_uw = -supply_a * vdd_value * 1e6

* bus and cmp extremes, settled part of each phase
let bus_s_min_v = vdd_value
let bus_s_max_v = 0
let bus_r_min_v = vdd_value
let bus_r_max_v = 0
let cmp_min_v = vdd_value
let cmp_max_v = 0
let cycle = 0
while cycle < 8
  let sum_from = start + (2 * input_periods + 4 * cycle + 0.2) * period
  let sum_to = sum_from + 0.8 * period
  meas tran low min v(xadc.BUS) from=$&sum_from to=$&sum_to
  meas tran high max v(xadc.BUS) from=$&sum_from to=$&sum_to
  if low < bus_s_min_v
    let bus_s_min_v = low
  end
  if high > bus_s_max_v
    let bus_s_max_v = high
  end
  let compare_from = sum_from + period
  let compare_to = sum_to + period
  meas tran low min v(xadc.CMP) from=$&compare_from to=$&compare_to
  meas tran high max v(xadc.CMP) from=$&compare_from to=$&compare_to
  if low < cmp_min_v
    let cmp_min_v = low
  end
  if high > cmp_max_v
    let cmp_max_v = high
  end
  if cycle < 7
    foreach offset 2 3
      let residue_from = sum_from + $offset * period
      let residue_to = sum_to + $offset * period
      meas tran low min v(xadc.BUS) from=$&residue_from to=$&residue_to
      meas tran high max v(xadc.BUS) from=$&residue_from to=$&residue_to
      if low < bus_r_min_v
        let bus_r_min_v = low
      end
      if high > bus_r_max_v
        let bus_r_max_v = high
      end
    end
  end
  let cycle = cycle + 1
end

echo "vdd_v = $&vdd_value"
echo "iref_a = $&iref_value"
echo "power_uw = $&power_uw"
echo "net_na = $&net_na"
echo "mirror_na = $&mirror_na"
echo "bus_idle_v = $&bus_idle_v"
echo "bus_s_min_v = $&bus_s_min_v"
echo "bus_s_max_v = $&bus_s_max_v"
echo "bus_r_min_v = $&bus_r_min_v"
echo "bus_r_max_v = $&bus_r_max_v"
echo "cmp_min_v = $&cmp_min_v"
echo "cmp_max_v = $&cmp_max_v"
.endc
.end
