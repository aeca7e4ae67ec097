haicur hold-mode output resistance of each memory
.option num_threads=1
.include "cells/core.spice"
.include "cells/bias.spice"
.include "cells/park.spice"

* memory under test and its write, set by the control block
.param sel1=1 sel2=0 sel3=0 iw=0 vw=0.72
.param ts=20n tr=100n tp=200n tm=50n
.param t0={ts+30n}
.param vlo={0.6+sel3*(vdd-1.8)}

* supply and bias
vvdd VDD VSS {vdd}
vvss VSS 0 0
ibias IBIAS VSS 10u
rbias IBIAS VSS 1g
xbias IBIAS VDD VSS VBP VBPC VBN VBNC bias

* column, parked throughout
iin VSS IIN 5u
rin IIN VSS 200meg
cin IIN VSS 1p

* core and park loads
xcore BUS CMP PARKP PARKN VDD VSS VBP VBPC VBN VBNC S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B core
xpark IIN BUS PARKC PARKN PARKP VBP VBPC VBN VBNC VDD VSS IN INB PK PKB park
cwire_bus BUS VSS 30f
cwire_cmp CMP VSS 15f
vcmp CMP VSS 0.9

* write current and measuring source
* the memory under test starts sampling in the operating point, so the write is settled at zero time
iwrite VSS BUS {iw*(1-2*sel3)}
vstair stair VSS pwl(0 {vw} {t0} {vw}
+ {t0+tr} {vlo} {t0+tp+tr} {vlo}
+ {t0+tp+2*tr} {vlo+0.1} {t0+2*tp+2*tr} {vlo+0.1}
+ {t0+2*tp+3*tr} {vlo+0.2} {t0+3*tp+3*tr} {vlo+0.2}
+ {t0+3*tp+4*tr} {vlo+0.3} {t0+4*tp+4*tr} {vlo+0.3}
+ {t0+4*tp+5*tr} {vlo+0.4} {t0+5*tp+5*tr} {vlo+0.4}
+ {t0+5*tp+6*tr} {vlo+0.5} {t0+6*tp+6*tr} {vlo+0.5}
+ {t0+6*tp+7*tr} {vlo+0.6} {t0+7*tp+7*tr} {vlo+0.6}
+ {t0+7*tp+8*tr} {vlo+0.5} {t0+8*tp+8*tr} {vlo+0.5}
+ {t0+8*tp+9*tr} {vlo+0.4} {t0+9*tp+9*tr} {vlo+0.4}
+ {t0+9*tp+10*tr} {vlo+0.3} {t0+10*tp+10*tr} {vlo+0.3}
+ {t0+10*tp+11*tr} {vlo+0.2} {t0+11*tp+11*tr} {vlo+0.2}
+ {t0+11*tp+12*tr} {vlo+0.1} {t0+12*tp+12*tr} {vlo+0.1}
+ {t0+12*tp+13*tr} {vlo} {t0+13*tp+13*tr} {vlo})
rsource stair sense 10k
vsense sense BUS 0

* switch drivers, as in the converter
.include "cells/drivers.spice"
xdrivers en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 VDD VSS
+ S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B
+ RX RXB RC RCB RD RDB IN INB PK PKB STROBE RST RSTB drivers

* enables through kit buffers, as from the sequencer's flops
* the memory under test stops sampling at ts and stays on the bus, the others sample from their park loads
ven0 en0_source VSS pwl(0 {vdd} {ts} {vdd} {ts+0.2n} {vdd*(1-sel1)})
ven1 en1_source VSS {vdd*sel1}
ven2 en2_source VSS {vdd*(1-sel1)}
ven3 en3_source VSS pwl(0 {vdd} {ts} {vdd} {ts+0.2n} {vdd*(1-sel2)})
ven4 en4_source VSS {vdd*sel2}
ven5 en5_source VSS {vdd*(1-sel2)}
ven6 en6_source VSS pwl(0 {vdd} {ts} {vdd} {ts+0.2n} {vdd*(1-sel3)})
ven7 en7_source VSS {vdd*sel3}
ven8 en8_source VSS 0
ven9 en9_source VSS {vdd*(1-sel3)}
ven10 en10_source VSS 0
ven11 en11_source VSS 0
ven12 en12_source VSS {vdd}
ven13 en13_source VSS 0
ven14 en14_source VSS {vdd}
ven15 en15_source VSS 0
xen0 en0_source VSS VSS VDD VDD en0 sky130_fd_sc_hd__buf_1
xen1 en1_source VSS VSS VDD VDD en1 sky130_fd_sc_hd__buf_1
xen2 en2_source VSS VSS VDD VDD en2 sky130_fd_sc_hd__buf_1
xen3 en3_source VSS VSS VDD VDD en3 sky130_fd_sc_hd__buf_1
xen4 en4_source VSS VSS VDD VDD en4 sky130_fd_sc_hd__buf_1
xen5 en5_source VSS VSS VDD VDD en5 sky130_fd_sc_hd__buf_1
xen6 en6_source VSS VSS VDD VDD en6 sky130_fd_sc_hd__buf_1
xen7 en7_source VSS VSS VDD VDD en7 sky130_fd_sc_hd__buf_1
xen8 en8_source VSS VSS VDD VDD en8 sky130_fd_sc_hd__buf_1
xen9 en9_source VSS VSS VDD VDD en9 sky130_fd_sc_hd__buf_1
xen10 en10_source VSS VSS VDD VDD en10 sky130_fd_sc_hd__buf_1
xen11 en11_source VSS VSS VDD VDD en11 sky130_fd_sc_hd__buf_1
xen12 en12_source VSS VSS VDD VDD en12 sky130_fd_sc_hd__buf_1
xen13 en13_source VSS VSS VDD VDD en13 sky130_fd_sc_hd__buf_1
xen14 en14_source VSS VSS VDD VDD en14 sky130_fd_sc_hd__buf_1
xen15 en15_source VSS VSS VDD VDD en15 sky130_fd_sc_hd__buf_1

.save v(bus) i(vsense)

.csparam t0={t0}
.csparam tp={tp}
.csparam tr={tr}
.csparam tm={tm}
.csparam supply={vdd}

.control
* a 0.1 V step into 100 MOhm moves the current by 1 nA, so the tolerances sit far below that
option reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18

let gworst = unitvec(3) * 0
let droop = unitvec(3) * 0
let failures = 0
let level = unitvec(13)
let current = unitvec(13)
let tstop = t0 + 13 * (tp + tr)

foreach memory 1 2 3
  let mi = $memory - 1
  if $memory = 3
    compose writes values 0 20e-6
    let guess = supply - 0.65
  else
    compose writes values 0 10e-6
    let guess = 0.72
  end
  let vlow = 0.6
  if $memory = 3
    let vlow = supply - 1.2
  end

  foreach index 0 1
    * the source level follows the bus of the sampling operating point until no extra current is written
    alterparam sel1 = 0
    alterparam sel2 = 0
    alterparam sel3 = 0
    alterparam sel$memory = 1
    let write = writes[$index]
    alterparam iw = $&write
    alterparam vw = $&guess
    let pass = 0
    let error = 1
    while error gt 0.5e-3
      reset
      op
      let error = abs(v(bus) - guess)
      let guess = v(bus)
      alterparam vw = $&guess
      let pass = pass + 1
      if pass gt 20
        let failures = failures + 1
        break
      end
    end
    reset
    tran 1n $&tstop 0 2n

    let k = 0
    while k lt 13
      let tb = t0 + (k + 1) * (tp + tr)
      let ta = tb - tm
      meas tran iplateau avg i(vsense) from=$&ta to=$&tb
      meas tran vplateau avg v(bus) from=$&ta to=$&tb
      let current[k] = iplateau
      let level[k] = vplateau
      let target = vlow + 0.1 * (k - 2 * (k - 6) * (k gt 6))
      if abs(vplateau - target) gt 2e-3
        let failures = failures + 1
      end
      let k = k + 1
    end

    * up and down steps over the same pair are averaged, so droop during the sweep cancels
    let k = 0
    while k lt 6
      let up = current[k + 1] - current[k]
      let down = current[11 - k] - current[12 - k]
      let g = abs((up + down) / 2 / (level[k + 1] - level[k]))
      if g gt gworst[mi]
        let gworst[mi] = g
      end
      let d = abs(up - down) / 2 / (tp + tr)
      if d gt droop[mi]
        let droop[mi] = d
      end
      let k = k + 1
    end
    destroy all
  end
end

if failures = 0
  let sh1_mohm = 1e-6 / gworst[0]
  let sh2_mohm = 1e-6 / gworst[1]
  let sh3_mohm = 1e-6 / gworst[2]
  let sh1_droop_na_us = droop[0] * 1e3
  let sh2_droop_na_us = droop[1] * 1e3
  let sh3_droop_na_us = droop[2] * 1e3
  echo sh1_mohm = $&sh1_mohm
  echo sh2_mohm = $&sh2_mohm
  echo sh3_mohm = $&sh3_mohm
  echo sh1_droop_na_us = $&sh1_droop_na_us
  echo sh2_droop_na_us = $&sh2_droop_na_us
  echo sh3_droop_na_us = $&sh3_droop_na_us
else
  echo plateaus off their levels: $&failures
end
.endc
.end
