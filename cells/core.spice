.subckt core BUS CMP PARKP PARKN VDD VSS VBP VBPC VBN VBNC S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B S3 S3B OX OXB OC OCB P3 P3B
xsh1 BUS PARKP VDD VSS VBP VBPC S1 S1B O1 O1B P1 P1B mem_n
xsh2 BUS PARKP VDD VSS VBP VBPC S2 S2B O2 O2B P2 P2B mem_n
xsh3 BUS CMP PARKN VDD VSS VBN VBNC S3 S3B OX OXB OC OCB P3 P3B mem_p
.ends
