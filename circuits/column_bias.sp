* Column bias

.subckt column_bias vdd vss ibias ictia icmp vcm held vref rst smp cmp_clk cmp_out
+ iref fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7

* The drawn cell's extraction brings the wire loads of the three bias lines.

* Take the 1.5 uA that skim_dac sinks
* Four 0.375 uA units. Low threshold leaves the DAC's sink 0.9 V at the slow corner, and
* L = 8 keeps the mirror errors near 1 %.
xpd0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Source 1.5 uA to the comparator, four units
xpc0 icmp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc1 icmp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc2 icmp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc3 icmp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Feed the NMOS diode, two units in series for 0.19 uA
* The NMOS mirror multiplies by eight, so this branch costs little of the 5 uA budget.
xpn0 nstack ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpn1 nd ibias nstack vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sink 1.5 uA from the CTIA diode, long because the drain sits 0.6 V above the diode's
xnc0 ictia nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc1 ictia nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc2 ictia nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc3 ictia nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc4 ictia nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc5 ictia nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc6 ictia nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc7 ictia nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends column_bias
