comparator trip in place: the first compare of a frame, searched frame by frame
.param iin=5u reference=10u period=50n span=64n
.option num_threads=1 klu
.include "cells/core.spice"
.include "cells/haicur.spice"

* supplies
vvdd VDD VSS {vdd}
vvss VSS 0 0

* column: a 1 GOhm, 50 fF norton source, so that one-period input phases settle as in the fast frame.
* Each frame's input is set while the last C1 ends, from that C1's decision
iin VSS IIN dc {iin}
rin IIN VSS 1g
cin IIN VSS 50f

* reference: 10 uA into the pin from a 100 MOhm norton source
iref VSS IREF {reference}
rref IREF VSS 100meg

* converter, with the decision into a kit-cell input as it would drive the sequencer's flop
xadc IIN IREF VDD VSS en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 q haicur
xqload q VSS VSS VDD VDD q_load sky130_fd_sc_hd__buf_1

* enables, typed out by scripts/offset_drives.tcl
ven0 en0_source VSS pwl(0 {vdd} {3*period+0.3n} {vdd} {3*period+0.5n} 0 {7*period+0.3n} 0 {7*period+0.5n} {vdd} {8*period+0.3n} {vdd} {8*period+0.5n} 0 {11*period+0.3n} 0 {11*period+0.5n} {vdd} {12*period+0.3n} {vdd} {12*period+0.5n} 0 {15*period+0.3n} 0 {15*period+0.5n} {vdd} {16*period+0.3n} {vdd} {16*period+0.5n} 0 {19*period+0.3n} 0 {19*period+0.5n} {vdd} {20*period+0.3n} {vdd} {20*period+0.5n} 0 {23*period+0.3n} 0 {23*period+0.5n} {vdd} {24*period+0.3n} {vdd} {24*period+0.5n} 0 {27*period+0.3n} 0 {27*period+0.5n} {vdd} {28*period+0.3n} {vdd} {28*period+0.5n} 0 {31*period+0.3n} 0 {31*period+0.5n} {vdd} {32*period+0.3n} {vdd} {32*period+0.5n} 0 {35*period+0.3n} 0 {35*period+0.5n} {vdd} {36*period+0.3n} {vdd} {36*period+0.5n} 0)
xen0 en0_source VSS VSS VDD VDD en0 sky130_fd_sc_hd__buf_1
ven1 en1_source VSS pwl(0 {vdd} {3*period+0.3n} {vdd} {3*period+0.5n} 0 {4*period+0.3n} 0 {4*period+0.5n} {vdd} {5*period+0.3n} {vdd} {5*period+0.5n} 0 {7*period+0.3n} 0 {7*period+0.5n} {vdd} {8*period+0.3n} {vdd} {8*period+0.5n} 0 {9*period+0.3n} 0 {9*period+0.5n} {vdd} {10*period+0.3n} {vdd} {10*period+0.5n} 0 {11*period+0.3n} 0 {11*period+0.5n} {vdd} {12*period+0.3n} {vdd} {12*period+0.5n} 0 {13*period+0.3n} 0 {13*period+0.5n} {vdd} {14*period+0.3n} {vdd} {14*period+0.5n} 0 {15*period+0.3n} 0 {15*period+0.5n} {vdd} {16*period+0.3n} {vdd} {16*period+0.5n} 0 {17*period+0.3n} 0 {17*period+0.5n} {vdd} {18*period+0.3n} {vdd} {18*period+0.5n} 0 {19*period+0.3n} 0 {19*period+0.5n} {vdd} {20*period+0.3n} {vdd} {20*period+0.5n} 0 {21*period+0.3n} 0 {21*period+0.5n} {vdd} {22*period+0.3n} {vdd} {22*period+0.5n} 0 {23*period+0.3n} 0 {23*period+0.5n} {vdd} {24*period+0.3n} {vdd} {24*period+0.5n} 0 {25*period+0.3n} 0 {25*period+0.5n} {vdd} {26*period+0.3n} {vdd} {26*period+0.5n} 0 {27*period+0.3n} 0 {27*period+0.5n} {vdd} {28*period+0.3n} {vdd} {28*period+0.5n} 0 {29*period+0.3n} 0 {29*period+0.5n} {vdd} {30*period+0.3n} {vdd} {30*period+0.5n} 0 {31*period+0.3n} 0 {31*period+0.5n} {vdd} {32*period+0.3n} {vdd} {32*period+0.5n} 0 {33*period+0.3n} 0 {33*period+0.5n} {vdd} {34*period+0.3n} {vdd} {34*period+0.5n} 0 {35*period+0.3n} 0 {35*period+0.5n} {vdd} {36*period+0.3n} {vdd} {36*period+0.5n} 0 {37*period+0.3n} 0 {37*period+0.5n} {vdd} {38*period+0.3n} {vdd} {38*period+0.5n} 0)
xen1 en1_source VSS VSS VDD VDD en1 sky130_fd_sc_hd__buf_1
ven2 en2_source VSS pwl(0 0 {3*period+0.3n} 0 {3*period+0.5n} {vdd} {4*period+0.3n} {vdd} {4*period+0.5n} 0 {5*period+0.3n} 0 {5*period+0.5n} {vdd} {7*period+0.3n} {vdd} {7*period+0.5n} 0 {8*period+0.3n} 0 {8*period+0.5n} {vdd} {9*period+0.3n} {vdd} {9*period+0.5n} 0 {10*period+0.3n} 0 {10*period+0.5n} {vdd} {11*period+0.3n} {vdd} {11*period+0.5n} 0 {12*period+0.3n} 0 {12*period+0.5n} {vdd} {13*period+0.3n} {vdd} {13*period+0.5n} 0 {14*period+0.3n} 0 {14*period+0.5n} {vdd} {15*period+0.3n} {vdd} {15*period+0.5n} 0 {16*period+0.3n} 0 {16*period+0.5n} {vdd} {17*period+0.3n} {vdd} {17*period+0.5n} 0 {18*period+0.3n} 0 {18*period+0.5n} {vdd} {19*period+0.3n} {vdd} {19*period+0.5n} 0 {20*period+0.3n} 0 {20*period+0.5n} {vdd} {21*period+0.3n} {vdd} {21*period+0.5n} 0 {22*period+0.3n} 0 {22*period+0.5n} {vdd} {23*period+0.3n} {vdd} {23*period+0.5n} 0 {24*period+0.3n} 0 {24*period+0.5n} {vdd} {25*period+0.3n} {vdd} {25*period+0.5n} 0 {26*period+0.3n} 0 {26*period+0.5n} {vdd} {27*period+0.3n} {vdd} {27*period+0.5n} 0 {28*period+0.3n} 0 {28*period+0.5n} {vdd} {29*period+0.3n} {vdd} {29*period+0.5n} 0 {30*period+0.3n} 0 {30*period+0.5n} {vdd} {31*period+0.3n} {vdd} {31*period+0.5n} 0 {32*period+0.3n} 0 {32*period+0.5n} {vdd} {33*period+0.3n} {vdd} {33*period+0.5n} 0 {34*period+0.3n} 0 {34*period+0.5n} {vdd} {35*period+0.3n} {vdd} {35*period+0.5n} 0 {36*period+0.3n} 0 {36*period+0.5n} {vdd} {37*period+0.3n} {vdd} {37*period+0.5n} 0 {38*period+0.3n} 0 {38*period+0.5n} {vdd})
xen2 en2_source VSS VSS VDD VDD en2 sky130_fd_sc_hd__buf_1
ven3 en3_source VSS pwl(0 0 {3*period+0.3n} 0 {3*period+0.5n} {vdd} {4*period+0.3n} {vdd} {4*period+0.5n} 0 {8*period+0.3n} 0 {8*period+0.5n} {vdd} {9*period+0.3n} {vdd} {9*period+0.5n} 0 {12*period+0.3n} 0 {12*period+0.5n} {vdd} {13*period+0.3n} {vdd} {13*period+0.5n} 0 {16*period+0.3n} 0 {16*period+0.5n} {vdd} {17*period+0.3n} {vdd} {17*period+0.5n} 0 {20*period+0.3n} 0 {20*period+0.5n} {vdd} {21*period+0.3n} {vdd} {21*period+0.5n} 0 {24*period+0.3n} 0 {24*period+0.5n} {vdd} {25*period+0.3n} {vdd} {25*period+0.5n} 0 {28*period+0.3n} 0 {28*period+0.5n} {vdd} {29*period+0.3n} {vdd} {29*period+0.5n} 0 {32*period+0.3n} 0 {32*period+0.5n} {vdd} {33*period+0.3n} {vdd} {33*period+0.5n} 0 {36*period+0.3n} 0 {36*period+0.5n} {vdd} {37*period+0.3n} {vdd} {37*period+0.5n} 0)
xen3 en3_source VSS VSS VDD VDD en3 sky130_fd_sc_hd__buf_1
ven4 en4_source VSS pwl(0 0 {3*period+0.3n} 0 {3*period+0.5n} {vdd} {5*period+0.3n} {vdd} {5*period+0.5n} 0 {8*period+0.3n} 0 {8*period+0.5n} {vdd} {10*period+0.3n} {vdd} {10*period+0.5n} 0 {12*period+0.3n} 0 {12*period+0.5n} {vdd} {14*period+0.3n} {vdd} {14*period+0.5n} 0 {16*period+0.3n} 0 {16*period+0.5n} {vdd} {18*period+0.3n} {vdd} {18*period+0.5n} 0 {20*period+0.3n} 0 {20*period+0.5n} {vdd} {22*period+0.3n} {vdd} {22*period+0.5n} 0 {24*period+0.3n} 0 {24*period+0.5n} {vdd} {26*period+0.3n} {vdd} {26*period+0.5n} 0 {28*period+0.3n} 0 {28*period+0.5n} {vdd} {30*period+0.3n} {vdd} {30*period+0.5n} 0 {32*period+0.3n} 0 {32*period+0.5n} {vdd} {34*period+0.3n} {vdd} {34*period+0.5n} 0 {36*period+0.3n} 0 {36*period+0.5n} {vdd} {38*period+0.3n} {vdd} {38*period+0.5n} 0)
xen4 en4_source VSS VSS VDD VDD en4 sky130_fd_sc_hd__buf_1
ven5 en5_source VSS pwl(0 {vdd} {3*period+0.3n} {vdd} {3*period+0.5n} 0 {5*period+0.3n} 0 {5*period+0.5n} {vdd} {8*period+0.3n} {vdd} {8*period+0.5n} 0 {10*period+0.3n} 0 {10*period+0.5n} {vdd} {12*period+0.3n} {vdd} {12*period+0.5n} 0 {14*period+0.3n} 0 {14*period+0.5n} {vdd} {16*period+0.3n} {vdd} {16*period+0.5n} 0 {18*period+0.3n} 0 {18*period+0.5n} {vdd} {20*period+0.3n} {vdd} {20*period+0.5n} 0 {22*period+0.3n} 0 {22*period+0.5n} {vdd} {24*period+0.3n} {vdd} {24*period+0.5n} 0 {26*period+0.3n} 0 {26*period+0.5n} {vdd} {28*period+0.3n} {vdd} {28*period+0.5n} 0 {30*period+0.3n} 0 {30*period+0.5n} {vdd} {32*period+0.3n} {vdd} {32*period+0.5n} 0 {34*period+0.3n} 0 {34*period+0.5n} {vdd} {36*period+0.3n} {vdd} {36*period+0.5n} 0 {38*period+0.3n} 0 {38*period+0.5n} {vdd})
xen5 en5_source VSS VSS VDD VDD en5 sky130_fd_sc_hd__buf_1
ven6 en6_source VSS pwl(0 {vdd} {5*period+0.3n} {vdd} {5*period+0.5n} 0 {7*period+0.3n} 0 {7*period+0.5n} {vdd} {10*period+0.3n} {vdd} {10*period+0.5n} 0 {11*period+0.3n} 0 {11*period+0.5n} {vdd} {14*period+0.3n} {vdd} {14*period+0.5n} 0 {15*period+0.3n} 0 {15*period+0.5n} {vdd} {18*period+0.3n} {vdd} {18*period+0.5n} 0 {19*period+0.3n} 0 {19*period+0.5n} {vdd} {22*period+0.3n} {vdd} {22*period+0.5n} 0 {23*period+0.3n} 0 {23*period+0.5n} {vdd} {26*period+0.3n} {vdd} {26*period+0.5n} 0 {27*period+0.3n} 0 {27*period+0.5n} {vdd} {30*period+0.3n} {vdd} {30*period+0.5n} 0 {31*period+0.3n} 0 {31*period+0.5n} {vdd} {34*period+0.3n} {vdd} {34*period+0.5n} 0 {35*period+0.3n} 0 {35*period+0.5n} {vdd} {38*period+0.3n} {vdd} {38*period+0.5n} 0)
xen6 en6_source VSS VSS VDD VDD en6 sky130_fd_sc_hd__buf_1
ven7 en7_source VSS pwl(0 0 {4*period+0.3n} 0 {4*period+0.5n} {vdd} {5*period+0.3n} {vdd} {5*period+0.5n} 0 {9*period+0.3n} 0 {9*period+0.5n} {vdd} {10*period+0.3n} {vdd} {10*period+0.5n} 0 {13*period+0.3n} 0 {13*period+0.5n} {vdd} {14*period+0.3n} {vdd} {14*period+0.5n} 0 {17*period+0.3n} 0 {17*period+0.5n} {vdd} {18*period+0.3n} {vdd} {18*period+0.5n} 0 {21*period+0.3n} 0 {21*period+0.5n} {vdd} {22*period+0.3n} {vdd} {22*period+0.5n} 0 {25*period+0.3n} 0 {25*period+0.5n} {vdd} {26*period+0.3n} {vdd} {26*period+0.5n} 0 {29*period+0.3n} 0 {29*period+0.5n} {vdd} {30*period+0.3n} {vdd} {30*period+0.5n} 0 {33*period+0.3n} 0 {33*period+0.5n} {vdd} {34*period+0.3n} {vdd} {34*period+0.5n} 0 {37*period+0.3n} 0 {37*period+0.5n} {vdd} {38*period+0.3n} {vdd} {38*period+0.5n} 0)
xen7 en7_source VSS VSS VDD VDD en7 sky130_fd_sc_hd__buf_1
ven8 en8_source VSS pwl(0 0 {5*period+0.3n} 0 {5*period+0.5n} {vdd} {7*period+0.3n} {vdd} {7*period+0.5n} 0 {10*period+0.3n} 0 {10*period+0.5n} {vdd} {11*period+0.3n} {vdd} {11*period+0.5n} 0 {14*period+0.3n} 0 {14*period+0.5n} {vdd} {15*period+0.3n} {vdd} {15*period+0.5n} 0 {18*period+0.3n} 0 {18*period+0.5n} {vdd} {19*period+0.3n} {vdd} {19*period+0.5n} 0 {22*period+0.3n} 0 {22*period+0.5n} {vdd} {23*period+0.3n} {vdd} {23*period+0.5n} 0 {26*period+0.3n} 0 {26*period+0.5n} {vdd} {27*period+0.3n} {vdd} {27*period+0.5n} 0 {30*period+0.3n} 0 {30*period+0.5n} {vdd} {31*period+0.3n} {vdd} {31*period+0.5n} 0 {34*period+0.3n} 0 {34*period+0.5n} {vdd} {35*period+0.3n} {vdd} {35*period+0.5n} 0 {38*period+0.3n} 0 {38*period+0.5n} {vdd})
xen8 en8_source VSS VSS VDD VDD en8 sky130_fd_sc_hd__buf_1
ven9 en9_source VSS 0
xen9 en9_source VSS VSS VDD VDD en9 sky130_fd_sc_hd__buf_1
ven10 en10_source VSS 0
xen10 en10_source VSS VSS VDD VDD en10 sky130_fd_sc_hd__buf_1
ven11 en11_source VSS pwl(0 0 {5*period+0.3n} 0 {5*period+0.5n} {vdd} {7*period+0.3n} {vdd} {7*period+0.5n} 0 {10*period+0.3n} 0 {10*period+0.5n} {vdd} {11*period+0.3n} {vdd} {11*period+0.5n} 0 {14*period+0.3n} 0 {14*period+0.5n} {vdd} {15*period+0.3n} {vdd} {15*period+0.5n} 0 {18*period+0.3n} 0 {18*period+0.5n} {vdd} {19*period+0.3n} {vdd} {19*period+0.5n} 0 {22*period+0.3n} 0 {22*period+0.5n} {vdd} {23*period+0.3n} {vdd} {23*period+0.5n} 0 {26*period+0.3n} 0 {26*period+0.5n} {vdd} {27*period+0.3n} {vdd} {27*period+0.5n} 0 {30*period+0.3n} 0 {30*period+0.5n} {vdd} {31*period+0.3n} {vdd} {31*period+0.5n} 0 {34*period+0.3n} 0 {34*period+0.5n} {vdd} {35*period+0.3n} {vdd} {35*period+0.5n} 0 {38*period+0.3n} 0 {38*period+0.5n} {vdd})
xen11 en11_source VSS VSS VDD VDD en11 sky130_fd_sc_hd__buf_1
ven12 en12_source VSS pwl(0 {vdd} {5*period+0.3n} {vdd} {5*period+0.5n} 0 {7*period+0.3n} 0 {7*period+0.5n} {vdd} {10*period+0.3n} {vdd} {10*period+0.5n} 0 {11*period+0.3n} 0 {11*period+0.5n} {vdd} {14*period+0.3n} {vdd} {14*period+0.5n} 0 {15*period+0.3n} 0 {15*period+0.5n} {vdd} {18*period+0.3n} {vdd} {18*period+0.5n} 0 {19*period+0.3n} 0 {19*period+0.5n} {vdd} {22*period+0.3n} {vdd} {22*period+0.5n} 0 {23*period+0.3n} 0 {23*period+0.5n} {vdd} {26*period+0.3n} {vdd} {26*period+0.5n} 0 {27*period+0.3n} 0 {27*period+0.5n} {vdd} {30*period+0.3n} {vdd} {30*period+0.5n} 0 {31*period+0.3n} 0 {31*period+0.5n} {vdd} {34*period+0.3n} {vdd} {34*period+0.5n} 0 {35*period+0.3n} 0 {35*period+0.5n} {vdd} {38*period+0.3n} {vdd} {38*period+0.5n} 0)
xen12 en12_source VSS VSS VDD VDD en12 sky130_fd_sc_hd__buf_1
ven13 en13_source VSS pwl(0 0 {2*period+0.3n} 0 {2*period+0.5n} {vdd} {4*period+0.3n} {vdd} {4*period+0.5n} 0 {7*period+0.3n} 0 {7*period+0.5n} {vdd} {9*period+0.3n} {vdd} {9*period+0.5n} 0 {11*period+0.3n} 0 {11*period+0.5n} {vdd} {13*period+0.3n} {vdd} {13*period+0.5n} 0 {15*period+0.3n} 0 {15*period+0.5n} {vdd} {17*period+0.3n} {vdd} {17*period+0.5n} 0 {19*period+0.3n} 0 {19*period+0.5n} {vdd} {21*period+0.3n} {vdd} {21*period+0.5n} 0 {23*period+0.3n} 0 {23*period+0.5n} {vdd} {25*period+0.3n} {vdd} {25*period+0.5n} 0 {27*period+0.3n} 0 {27*period+0.5n} {vdd} {29*period+0.3n} {vdd} {29*period+0.5n} 0 {31*period+0.3n} 0 {31*period+0.5n} {vdd} {33*period+0.3n} {vdd} {33*period+0.5n} 0 {35*period+0.3n} 0 {35*period+0.5n} {vdd} {37*period+0.3n} {vdd} {37*period+0.5n} 0)
xen13 en13_source VSS VSS VDD VDD en13 sky130_fd_sc_hd__buf_1
ven14 en14_source VSS pwl(0 {vdd} {2*period+0.3n} {vdd} {2*period+0.5n} 0 {4*period+0.3n} 0 {4*period+0.5n} {vdd} {7*period+0.3n} {vdd} {7*period+0.5n} 0 {9*period+0.3n} 0 {9*period+0.5n} {vdd} {11*period+0.3n} {vdd} {11*period+0.5n} 0 {13*period+0.3n} 0 {13*period+0.5n} {vdd} {15*period+0.3n} {vdd} {15*period+0.5n} 0 {17*period+0.3n} 0 {17*period+0.5n} {vdd} {19*period+0.3n} {vdd} {19*period+0.5n} 0 {21*period+0.3n} 0 {21*period+0.5n} {vdd} {23*period+0.3n} {vdd} {23*period+0.5n} 0 {25*period+0.3n} 0 {25*period+0.5n} {vdd} {27*period+0.3n} {vdd} {27*period+0.5n} 0 {29*period+0.3n} 0 {29*period+0.5n} {vdd} {31*period+0.3n} {vdd} {31*period+0.5n} 0 {33*period+0.3n} 0 {33*period+0.5n} {vdd} {35*period+0.3n} {vdd} {35*period+0.5n} 0 {37*period+0.3n} 0 {37*period+0.5n} {vdd})
xen14 en14_source VSS VSS VDD VDD en14 sky130_fd_sc_hd__buf_1
ven15 en15_source VSS pwl(0 0 {10.5*period+0.3n} 0 {10.5*period+0.5n} {vdd} {11*period+0.3n} {vdd} {11*period+0.5n} 0 {14.5*period+0.3n} 0 {14.5*period+0.5n} {vdd} {15*period+0.3n} {vdd} {15*period+0.5n} 0 {18.5*period+0.3n} 0 {18.5*period+0.5n} {vdd} {19*period+0.3n} {vdd} {19*period+0.5n} 0 {22.5*period+0.3n} 0 {22.5*period+0.5n} {vdd} {23*period+0.3n} {vdd} {23*period+0.5n} 0 {26.5*period+0.3n} 0 {26.5*period+0.5n} {vdd} {27*period+0.3n} {vdd} {27*period+0.5n} 0 {30.5*period+0.3n} 0 {30.5*period+0.5n} {vdd} {31*period+0.3n} {vdd} {31*period+0.5n} 0 {34.5*period+0.3n} 0 {34.5*period+0.5n} {vdd} {35*period+0.3n} {vdd} {35*period+0.5n} 0)
xen15 en15_source VSS VSS VDD VDD en15 sky130_fd_sc_hd__buf_1

.csparam period={period}
.csparam half={vdd / 2}
.csparam iin={iin}
.csparam span={span}

* the net current that the comparator's stage takes from CMP, as in the adc bench
.save @m.xadc.xcmp.xtia.xmcn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xadc.xcmp.xtia.xmcp.msky130_fd_pr__nfet_01v8_lvt[id]
.save @r.xadc.xcmp.xtia.xrf.rbody[i]

.control
set num_threads=1
set xtrtol=7
save v(q) v(xadc.CMP)

* the first frame runs at the nominal input and reads the net current 2 Iin - Iref late in its long C1,
* so that the search centres on the trip even where the memories copy with an error of hundreds of nA.
* A reading taken before a strobe had settled only to half at ss_cold
let at = 7 * period - 2n
stop when time > $&at
let tstop = 42 * period
tran 0.5n $&tstop
delete all
let net = @m.xadc.xcmp.xtia.xmcp.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xadc.xcmp.xtia.xmcn.msky130_fd_pr__nfet_01v8_lvt[id] - @r.xadc.xcmp.xtia.xrf.rbody[i]
let from = 6.6 * period
let to = 6.96 * period
meas tran base avg net from=$&from to=$&to
let centre = -base
let reach = span + abs(base) / 4

* successive approximation on the net current over the next seven frames: each halves the window, the
* column carries half the trial, and Q at the end of C1 says on which side of the trip the trial lay
let frames = 7
let low = centre - reach
let high = centre + reach
let trial = vector(frames)
let decision = vector(frames)
let frame = 0
while frame < frames
  let trial[frame] = (low + high) / 2
  let column = iin + trial[frame] / 2
  alter iin dc = $&column
  let at = (11 + 4 * frame) * period - 2n
  stop when time > $&at
  resume
  delete all
  let q_end = v(q)[length(v(q)) - 1]
  let decision[frame] = q_end gt half
  if q_end > half
    let high = trial[frame]
  else
    let low = trial[frame]
  end
  let frame = frame + 1
end

* the last frame carries the trip found, and its C1 runs long enough for S/H3's and the mirror's
* currents to settle
let found = (low + high) / 2
let column = iin + found / 2
alter iin dc = $&column
resume

let net = @m.xadc.xcmp.xtia.xmcp.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xadc.xcmp.xtia.xmcn.msky130_fd_pr__nfet_01v8_lvt[id] - @r.xadc.xcmp.xtia.xrf.rbody[i]
let from = 41.6 * period
let to = 41.96 * period
meas tran net_a avg net from=$&from to=$&to
meas tran vtrip avg v(xadc.CMP) from=$&from to=$&to
let base_na = base * 1e9
let found_na = found * 1e9
echo base_na = $&base_na
echo found_na = $&found_na
print trial decision

* the trip as the settled net current at which Q changes; a search that never changed its decision has
* no trip inside its window and prints none, so the run fails
if low > centre - reach & high < centre + reach
  let offset_na = net_a * 1e9
  echo offset_na = $&offset_na
else
  echo no trip within the search window of +-$&reach A about $&centre A
end
.endc
.end
