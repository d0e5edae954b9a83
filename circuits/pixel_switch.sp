* Pixel switch

.subckt pixel_switch vdd vss pix vg pixon teston

* Connect the pixel line to vg
* 4/0.15 gives 380 Ohm with both sides at 0.5 V at the slow corner.
xpixel pix pixon vg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Place the test resistor from vg
* At w = 0.69 um the kit gives 471 Ohm per um of length (325 Ohm/sq over 0.689 um) plus 525 Ohm
* of heads and end extension, so l = 211.2 um is 100 kOhm at 27 C.
xtest vg foot vss sky130_fd_pr__res_high_po w=0.69 l=211.2

* Switch its foot to vss
* 4/0.25 adds about 250 Ohm and leaks 10 pA from vg at 85 C while open.
xtestswitch foot teston vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Estimate the wire load
cwire_vg vg vss 10f

.ends pixel_switch
