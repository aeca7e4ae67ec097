co-simulated sequencer and switch drivers over one normal frame

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/drivers.spice
.param vdd = 1.8
.csparam half = {vdd/2}
.option num_threads=1

* supplies
vdd vdd 0 {vdd}
vclock_supply vdd_clock 0 {vdd}

* 20 MHz clock through a kit buffer
vclock clock_source 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
rclock clock_source clock_in 50
xclock clock_in 0 0 vdd_clock vdd_clock clock sky130_fd_sc_hd__buf_4

* reset, run and mode
vreset reset_n 0 pwl(0 0 10n 0 10.5n {vdd})
vrun run 0 pwl(0 0 15n 0 15.5n {vdd})
vfast fast 0 0

* decisions 1 0 1 1 0 0 1 0 (code 178), each set in the middle of its Sj
vcmp cmp 0 pwl(0 0
+ 550n 0 550.5n {vdd}
+ 750n {vdd} 750.5n 0
+ 950n 0 950.5n {vdd}
+ 1150n {vdd} 1150.5n {vdd}
+ 1350n {vdd} 1350.5n 0
+ 1550n 0 1550.5n 0
+ 1750n 0 1750.5n {vdd}
+ 1950n {vdd} 1950.5n 0)

* sequencer
abridge_in [clock reset_n run fast cmp] [clock_d reset_d run_d fast_d cmp_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* the d_cosim delay stands for the clock-to-output time of the sequencer's flops
asequencer [clock_d reset_d run_d fast_d cmp_d]
+ [en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d
+ dout_d dvalid_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d eoc_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/haicur_cosim.vvp"] delay=0.3n

abridge_out [en0_d en1_d en2_d en3_d en4_d en5_d en6_d en7_d en8_d en9_d en10_d en11_d en12_d en13_d en14_d en15_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d eoc_d]
+ [en0_r en1_r en2_r en3_r en4_r en5_r en6_r en7_r en8_r en9_r en10_r en11_r en12_r en13_r en14_r en15_r
+ code7 code6 code5 code4 code3 code2 code1 code0 eoc] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.1n t_fall=0.1n

* enables through kit cells as from the sequencer's flops; those high in reset arrive inverted
xen0 en0_r 0 0 vdd vdd en0 sky130_fd_sc_hd__inv_1
xen1 en1_r 0 0 vdd vdd en1 sky130_fd_sc_hd__inv_1
xen2 en2_r 0 0 vdd vdd en2 sky130_fd_sc_hd__buf_1
xen3 en3_r 0 0 vdd vdd en3 sky130_fd_sc_hd__buf_1
xen4 en4_r 0 0 vdd vdd en4 sky130_fd_sc_hd__buf_1
xen5 en5_r 0 0 vdd vdd en5 sky130_fd_sc_hd__inv_1
xen6 en6_r 0 0 vdd vdd en6 sky130_fd_sc_hd__inv_1
xen7 en7_r 0 0 vdd vdd en7 sky130_fd_sc_hd__buf_1
xen8 en8_r 0 0 vdd vdd en8 sky130_fd_sc_hd__buf_1
xen9 en9_r 0 0 vdd vdd en9 sky130_fd_sc_hd__buf_1
xen10 en10_r 0 0 vdd vdd en10 sky130_fd_sc_hd__buf_1
xen11 en11_r 0 0 vdd vdd en11 sky130_fd_sc_hd__buf_1
xen12 en12_r 0 0 vdd vdd en12 sky130_fd_sc_hd__inv_1
xen13 en13_r 0 0 vdd vdd en13 sky130_fd_sc_hd__buf_1
xen14 en14_r 0 0 vdd vdd en14 sky130_fd_sc_hd__inv_1
xen15 en15_r 0 0 vdd vdd en15 sky130_fd_sc_hd__buf_1

* drivers
xdrivers en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 vdd 0
+ s1 s1b o1 o1b p1 p1b s2 s2b o2 o2b p2 p2b s3 s3b ox oxb oc ocb p3 p3b
+ rx rxb rc rcb rd rdb in inb pk pkb strobe rst rstb drivers

.control
set num_threads=1
save clock s1 s1b s2 s3 p3 ox o1 o1b p1 p1b code7 code6 code5 code4 code3 code2 code1 code0 eoc
tran 0.1n 2100n

* code after eoc
meas tran eoc_time when v(eoc)=half rise=1
let read_time = eoc_time + 5n
let code = 0
let weight = 128
foreach bit code7 code6 code5 code4 code3 code2 code1 code0
  meas tran level find v($bit) at=$&read_time
  if level > half
    let code = code + weight
  end
  let weight = weight / 2
end

* reset state, S/H3 sampling its own bias
meas tran s3_reset_v find v(s3) at=5n
meas tran p3_reset_v find v(p3) at=5n
meas tran ox_reset_v find v(ox) at=5n

* I1 to I2 edge
meas tran s1_open trig v(clock) val=half rise=1 td=270n targ v(s1) val=half fall=1 td=270n
meas tran s1b_rise trig v(clock) val=half rise=1 td=270n targ v(s1b) val=half rise=1 td=270n
meas tran p1_close trig v(clock) val=half rise=1 td=270n targ v(p1) val=half rise=1 td=270n
meas tran p1b_fall trig v(clock) val=half rise=1 td=270n targ v(p1b) val=half fall=1 td=270n
meas tran o1_open trig v(clock) val=half rise=1 td=270n targ v(o1) val=half fall=1 td=270n
meas tran o1b_rise trig v(clock) val=half rise=1 td=270n targ v(o1b) val=half rise=1 td=270n

* C1 to A1 edge
meas tran s1_close trig v(clock) val=half rise=1 td=620n targ v(s1) val=half rise=1 td=620n
meas tran s1b_fall trig v(clock) val=half rise=1 td=620n targ v(s1b) val=half fall=1 td=620n

* I2 to S1 edge, where S/H3 is already sampling and OX joins it to BUS
meas tran s2_input_open trig v(clock) val=half rise=1 td=520n targ v(s2) val=half fall=1 td=520n
meas tran ox_close trig v(clock) val=half rise=1 td=520n targ v(ox) val=half rise=1 td=520n

* B1 to S2 edge
meas tran s2_open trig v(clock) val=half rise=1 td=720n targ v(s2) val=half fall=1 td=720n
meas tran s3_close trig v(clock) val=half rise=1 td=720n targ v(s3) val=half rise=1 td=720n

* figures
let s1_open_ns = s1_open * 1e9
let s1_close_ns = s1_close * 1e9
let s2_open_ns = s2_open * 1e9
let s3_close_ns = s3_close * 1e9
let s3_after_s2_ns = (s3_close - s2_open) * 1e9
let ox_after_s2_ns = (ox_close - s2_input_open) * 1e9
let p1_close_ns = p1_close * 1e9
let o1_open_ns = o1_open * 1e9
let o1_after_p1_ns = (o1_open - p1_close) * 1e9
let skew = vector(4)
let skew[0] = abs(s1b_rise - s1_open)
let skew[1] = abs(s1b_fall - s1_close)
let skew[2] = abs(p1b_fall - p1_close)
let skew[3] = abs(o1b_rise - o1_open)
let skew_ps = maximum(skew) * 1e12
echo "code = $&code"
echo "s1_open_ns = $&s1_open_ns"
echo "s1_close_ns = $&s1_close_ns"
echo "s2_open_ns = $&s2_open_ns"
echo "s3_close_ns = $&s3_close_ns"
echo "s3_after_s2_ns = $&s3_after_s2_ns"
echo "ox_after_s2_ns = $&ox_after_s2_ns"
echo "p1_close_ns = $&p1_close_ns"
echo "o1_open_ns = $&o1_open_ns"
echo "o1_after_p1_ns = $&o1_after_p1_ns"
echo "skew_ps = $&skew_ps"
.endc
.end
