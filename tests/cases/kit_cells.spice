* Two made-up cells in a kit library's form
.subckt nokit_buf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB nokit_nfet w=0.65 l=0.15
.ends
.subckt nokit_tie_1 VGND VNB VPB VPWR LO
.ends
