comparator recovery from large and small current steps in the compare phase

.option num_threads=1

vdd vdd 0 {vdd}

* compare phases start at 100, 300, 500 and 700 ns with net currents of -10 uA, +20 nA, +10 uA and -20 nA
* each arrives 1 ns after its edge, and CMP is idle for the 150 ns of the other phases of a cycle
inet 0 cmp pwl(0 0
+ 101n 0 101.5n -10u 150n -10u 150.5n 0
+ 301n 0 301.5n 20n 350n 20n 350.5n 0
+ 501n 0 501.5n 10u 550n 10u 550.5n 0
+ 701n 0 701.5n -20n 750n -20n 750.5n 0)
rsource cmp 0 1g
cwire cmp 0 15f
* s/h3's and the mirror's outputs, as the replica input carries them
cload cmp 0 110f

* bus and parkp join cmp for about 1 ns while steering closes before it opens
vjoin join 0 0.9
rjoin join joinr 1k
xjoin joinr gjoin cmp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vgjoin gjoin_src 0 pwl(0 0
+ 100.5n 0 101n {vdd} 102n {vdd} 102.5n 0
+ 300.5n 0 301n {vdd} 302n {vdd} 302.5n 0
+ 500.5n 0 501n {vdd} 502n {vdd} 502.5n 0
+ 700.5n 0 701n {vdd} 702n {vdd} 702.5n 0)
rgjoin gjoin_src gjoin 500
cgjoin gjoin 0 10f

* compare enable over each compare phase and strobe enable from mid-phase to its end, through kit
* buffers into the drivers, which release the stage's reset and strobe the latch one delay chain later
ven8 en8_source 0 pulse(0 {vdd} 100.3n 0.2n 0.2n 49.8n 200n)
ven15 en15_source 0 pulse(0 {vdd} 125.3n 0.2n 0.2n 24.8n 200n)
xen8 en8_source 0 0 vdd vdd en8 sky130_fd_sc_hd__buf_1
xen15 en15_source 0 0 vdd vdd en15 sky130_fd_sc_hd__buf_1
xdrivers 0 0 0 0 0 0 0 0 en8 0 0 0 0 0 0 en15 vdd 0
+ s1 s1b o1 o1b p1 p1b s2 s2b o2 o2b p2 p2b s3 s3b ox oxb oc ocb p3 p3b
+ rx rxb rc rcb rd rdb in inb pk pkb strobe rst rstb drivers

xdut cmp vdd 0 strobe q rst rstb park cmp
cq q 0 10f

* reset the sr latch
.ic v(xdut.qi)=0 v(xdut.qb)={vdd}

.csparam half={vdd/2}

.control
save v(cmp) v(q) v(xdut.out) v(xdut.ref)
tran 0.05n 800n

meas tran trip_v avg v(cmp) from=80n to=99n

* compare phase 1
meas tran cmp_min_1 min v(cmp) from=106n to=125n
meas tran cmp_max_1 max v(cmp) from=106n to=125n
meas tran cmp_settled_1 find v(cmp) at=124n
meas tran q_1 find v(q) at=149n
let deviation_1 = max(abs(cmp_min_1 - trip_v), abs(cmp_max_1 - trip_v))

* compare phase 2
meas tran cmp_min_2 min v(cmp) from=306n to=325n
meas tran cmp_max_2 max v(cmp) from=306n to=325n
meas tran cmp_settled_2 find v(cmp) at=324n
meas tran q_2 find v(q) at=349n
let deviation_2 = max(abs(cmp_min_2 - trip_v), abs(cmp_max_2 - trip_v))

* compare phase 3
meas tran cmp_min_3 min v(cmp) from=506n to=525n
meas tran cmp_max_3 max v(cmp) from=506n to=525n
meas tran cmp_settled_3 find v(cmp) at=524n
meas tran q_3 find v(q) at=549n
let deviation_3 = max(abs(cmp_min_3 - trip_v), abs(cmp_max_3 - trip_v))

* compare phase 4
meas tran cmp_min_4 min v(cmp) from=706n to=725n
meas tran cmp_max_4 max v(cmp) from=706n to=725n
meas tran cmp_settled_4 find v(cmp) at=724n
meas tran q_4 find v(q) at=749n
let deviation_4 = max(abs(cmp_min_4 - trip_v), abs(cmp_max_4 - trip_v))

* expected decisions 0 1 1 0
let decision_errors = (q_1 gt half) + (q_2 lt half) + (q_3 lt half) + (q_4 gt half)
echo trip_v = $&trip_v
echo cmp_min_1 = $&cmp_min_1
echo cmp_max_1 = $&cmp_max_1
echo cmp_settled_1 = $&cmp_settled_1
echo deviation_1 = $&deviation_1
echo q_1 = $&q_1
echo cmp_min_2 = $&cmp_min_2
echo cmp_max_2 = $&cmp_max_2
echo cmp_settled_2 = $&cmp_settled_2
echo deviation_2 = $&deviation_2
echo q_2 = $&q_2
echo cmp_min_3 = $&cmp_min_3
echo cmp_max_3 = $&cmp_max_3
echo cmp_settled_3 = $&cmp_settled_3
echo deviation_3 = $&deviation_3
echo q_3 = $&q_3
echo cmp_min_4 = $&cmp_min_4
echo cmp_max_4 = $&cmp_max_4
echo cmp_settled_4 = $&cmp_settled_4
echo deviation_4 = $&deviation_4
echo q_4 = $&q_4
echo decision_errors = $&decision_errors
.endc
.end
