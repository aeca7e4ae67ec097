comparator input offset current, 1 nA staircase
.option num_threads=1

* the window of +-25 nA holds the 20 nA limit with margin, so a sample beyond it still reads; the
* 90 samples at tt, ss_cold and ff_hot fell within 7.7 nA of zero
* the strobe rises 75 ns after the last one fell, less than the 175 ns a frame gives
.param tstep=100n span=25n
.param tend={(2*span/1n+1)*tstep}

vdd vdd 0 {vdd}

* staircase as a ramp less a sawtooth of one step
iramp 0 cmp pwl(0 {-span} {tend} {-span+tend/tstep*1n})
isaw cmp 0 pulse(0 1n 0 {tstep-1n} 1n 0 {tstep})
rsource cmp 0 1g
cwire cmp 0 15f
* s/h3 and iref output capacitance estimate
cload cmp 0 30f

* strobe over the last 25 ns of each step
vstrobe strobe_src 0 pulse(0 {vdd} {tstep-25n} 0.5n 0.5n {25n-0.5n} {tstep})
rstrobe strobe_src strobe 1k

xdut cmp vdd 0 strobe q cmp
cq q 0 10f

.ic v(xdut.qi)=0 v(xdut.qb)={vdd}

.csparam tstep={tstep}
.csparam span={span}
.csparam vhalf={vdd/2}
.csparam tend={tend}

.control
tran 0.2n $&tend

* first step at which Q is high, less the current lost in the source resistance
* a trip outside the window prints nothing, so the run fails
meas tran qfirst find v(q) at=95n
meas tran trise when v(q)=$&vhalf rise=1 from=95n
meas tran vtrip find v(cmp) when v(q)=$&vhalf rise=1 from=95n
if qfirst < vhalf
  let stair = floor(trise/tstep)
  let offset_na = (-span + stair*1n - vtrip/1g)/1n
  echo offset_na = $&offset_na
end
.endc
.end
