comparator transimpedance stage, loop gain by double injection
.option num_threads=1

vdd vdd 0 {vdd}

* a whole comparator is placed so that the cell file, with its stage subcircuits, is loaded
xwhole spare vdd 0 0 qspare 0 vdd sparepark cmp
cspare spare 0 125f

* stage out of reset, as from its release to the strobe
xbias pbias vdd 0 cmp_bias
xtia gate fb out pbias vdd 0 0 vdd cmp_tia

* loop broken at the input gate by a series voltage and a shunt current injection, both zero at dc
vinj gate fb dc 0 ac 0
iinj 0 fb dc 0 ac 0

* cmp loads in place: wire, and s/h3's and the mirror's outputs as the replica input carries them, 1 GOhm source
cwire fb 0 15f
cload fb 0 110f
rsource fb 0 1g

* latch input device on the stage output
xlatch 0 out 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
alter vinj acmag=1
ac dec 40 1k 10g
alter vinj acmag=0
alter @iinj[acmag]=1
ac dec 40 1k 10g

* combine the two injections
let tv = -ac1.v(fb)/ac1.v(gate)
let ix = -i(vinj)
let ti = (1 - ix)/ix
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

meas ac fcross when loop_db=0
meas ac phase_cross find loop_deg when loop_db=0
let pm_deg = 180 + phase_cross
let dc_loop_db = loop_db[0]
echo pm_deg = $&pm_deg
echo dc_loop_db = $&dc_loop_db
.endc
.end
