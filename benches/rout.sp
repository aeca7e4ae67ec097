haicur hold-mode output resistance of each memory
.option num_threads=1
.include "cells/core.spice"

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

* switch drives
* the memory under test stops sampling at ts and stays on the bus, the others sample from their park loads
vdrv_s1 drv_s1 VSS pwl(0 {vdd} {ts} {vdd} {ts+0.5n} {vdd*(1-sel1)})
rdrv_s1 drv_s1 S1 500
cwire_s1 S1 VSS 10f
vdrv_s1b drv_s1b VSS pwl(0 0 {ts} 0 {ts+0.5n} {vdd*sel1})
rdrv_s1b drv_s1b S1B 500
cwire_s1b S1B VSS 10f
vdrv_o1 drv_o1 VSS {vdd*sel1}
rdrv_o1 drv_o1 O1 500
cwire_o1 O1 VSS 10f
vdrv_o1b drv_o1b VSS {vdd*(1-sel1)}
rdrv_o1b drv_o1b O1B 500
cwire_o1b O1B VSS 10f
vdrv_p1 drv_p1 VSS {vdd*(1-sel1)}
rdrv_p1 drv_p1 P1 500
cwire_p1 P1 VSS 10f
vdrv_p1b drv_p1b VSS {vdd*sel1}
rdrv_p1b drv_p1b P1B 500
cwire_p1b P1B VSS 10f

vdrv_s2 drv_s2 VSS pwl(0 {vdd} {ts} {vdd} {ts+0.5n} {vdd*(1-sel2)})
rdrv_s2 drv_s2 S2 500
cwire_s2 S2 VSS 10f
vdrv_s2b drv_s2b VSS pwl(0 0 {ts} 0 {ts+0.5n} {vdd*sel2})
rdrv_s2b drv_s2b S2B 500
cwire_s2b S2B VSS 10f
vdrv_o2 drv_o2 VSS {vdd*sel2}
rdrv_o2 drv_o2 O2 500
cwire_o2 O2 VSS 10f
vdrv_o2b drv_o2b VSS {vdd*(1-sel2)}
rdrv_o2b drv_o2b O2B 500
cwire_o2b O2B VSS 10f
vdrv_p2 drv_p2 VSS {vdd*(1-sel2)}
rdrv_p2 drv_p2 P2 500
cwire_p2 P2 VSS 10f
vdrv_p2b drv_p2b VSS {vdd*sel2}
rdrv_p2b drv_p2b P2B 500
cwire_p2b P2B VSS 10f

vdrv_s3 drv_s3 VSS pwl(0 {vdd} {ts} {vdd} {ts+0.5n} {vdd*(1-sel3)})
rdrv_s3 drv_s3 S3 500
cwire_s3 S3 VSS 10f
vdrv_s3b drv_s3b VSS pwl(0 0 {ts} 0 {ts+0.5n} {vdd*sel3})
rdrv_s3b drv_s3b S3B 500
cwire_s3b S3B VSS 10f
vdrv_ox drv_ox VSS {vdd*sel3}
rdrv_ox drv_ox OX 500
cwire_ox OX VSS 10f
vdrv_oxb drv_oxb VSS {vdd*(1-sel3)}
rdrv_oxb drv_oxb OXB 500
cwire_oxb OXB VSS 10f
vdrv_oc drv_oc VSS 0
rdrv_oc drv_oc OC 500
cwire_oc OC VSS 10f
vdrv_ocb drv_ocb VSS {vdd}
rdrv_ocb drv_ocb OCB 500
cwire_ocb OCB VSS 10f
vdrv_p3 drv_p3 VSS {vdd*(1-sel3)}
rdrv_p3 drv_p3 P3 500
cwire_p3 P3 VSS 10f
vdrv_p3b drv_p3b VSS {vdd*sel3}
rdrv_p3b drv_p3b P3B 500
cwire_p3b P3B VSS 10f

vdrv_in drv_in VSS 0
rdrv_in drv_in IN 500
cwire_in IN VSS 10f
vdrv_inb drv_inb VSS {vdd}
rdrv_inb drv_inb INB 500
cwire_inb INB VSS 10f
vdrv_pk drv_pk VSS {vdd}
rdrv_pk drv_pk PK 500
cwire_pk PK VSS 10f
vdrv_pkb drv_pkb VSS 0
rdrv_pkb drv_pkb PKB 500
cwire_pkb PKB VSS 10f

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
