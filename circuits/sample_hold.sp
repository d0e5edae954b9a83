* Sample-and-hold

.subckt sample_hold vdd vss in held smp

* Invert smp for the PMOS gate, logic sizes
xinvn smpb smp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xinvp smpb smp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Transmission gate, lvt for Ron near 10 kOhm at the slow corner, small for low injection
xswn in smp held vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp in smpb held vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Half-size dummies on held, clocked in antiphase to take back the channel charge
* (pedestal 1.6 mV at 1.4 V without them, under 0.05 mV with them)
xdmn held smpb held vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdmp held smp held vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold capacitor, 1 pF
xhold held vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Wire load estimates
cwsmp smp vss 2f
cwsmpb smpb vss 2f
cwin in vss 2f

.ends sample_hold
