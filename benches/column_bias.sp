Column bias bench

* Supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.5
vref vref 0 0.95
vheld held 0 0.95

* DAC sink of 1.5 uA at the far end of the bias_dac track, about 1 mm of met2
* rsink stands for the output resistance of the sink's stack of three 19 um gates.
rtrack ibias sink 1k
isink sink vss 1.5u
rsink sink vss 1g

* Comparator bias diode on icmp, through a probe
vicmp icmp cmpd 0
xcmpd cmpd cmpd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CTIA bias diode on ictia, through a probe
victia ctiad ictia 0
xctiad ctiad ctiad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Device under test, switch, clock and lane lines at vss
xdut vdd vss ibias ictia icmp vcm held vref vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss column_bias

.control
op

* Output currents and the voltages that set their headroom
let icmp_ua = i(vicmp) * 1e6
let ictia_ua = i(victia) * 1e6
let ibias_v = v(ibias)
let icmp_v = v(icmp)
let ictia_v = v(ictia)
print icmp_ua ictia_ua
print ibias_v icmp_v ictia_v
.endc

.end
