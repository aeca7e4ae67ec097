* haicur top: instances, nets and wire loads

.subckt haicur IIN IREF VDD VSS EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 Q

xdrivers EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 VDD VSS
+ S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B
+ RX RXB RC RCB RD RDB IN INB PK PKB STROBE RST RSTB drivers

xcore BUS CMP PARKP PARKN VDD VSS VBP VBPC VBN VBNC
+ S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B core

xcmp CMP VDD VSS STROBE Q RST RSTB PARKI cmp
* the mirror parks on the comparator's park node, near CMP's level, so that it joins CMP without a step
xiref IREF BUS CMP PARKI IBIAS VDD VSS RX RXB RC RCB RD RDB iref
xbias IBIAS VDD VSS VBP VBPC VBN VBNC bias
xpark IIN BUS PARKC PARKN PARKP VBP VBPC VBN VBNC VDD VSS IN INB PK PKB park

* wire-load estimates
cbus BUS VSS 30f
ccmp CMP VSS 15f

.ends haicur
