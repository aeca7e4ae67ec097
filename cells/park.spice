.subckt park IIN BUS PARKC PARKN PARKP VBP VBPC VBN VBNC VDD VSS IN INB PK PKB

* column steering
xinn IIN IN BUS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt against the dead zone at ss_cold
xinp IIN INB BUS VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt against the dead zone at ss_cold
xpkn IIN PK PARKC VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xinn
xpkp IIN PKB PARKC VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xinp

* parkc, replica of a sampling nmos memory at j_n + iin
xcj parkc_source VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ j_n, four units
xcjc PARKC VBPC parkc_source VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit cascode
xcm PARKC PARKC VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the memory transistor of mem_n

* parkn, sinks a parked s/h3 at the residue-phase bus level
xnj parkn_source VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 uA standing, four units
xnjc PARKN VBPC parkn_source VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit cascode
xnm PARKN PARKN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica of the mem_n memory transistor

* parkp, sources a parked s/h1 or s/h2 at the sampling-phase bus level
xpj parkp_source VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 uA standing, four units
xpjc PARKP VBNC parkp_source VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode
xpm PARKP PARKP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ replica of the mem_p memory transistor
.ends
