Pixel switch on-resistance and test resistor

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Hold the pixel line and vg 10 mV apart about 0.5 V
vpix pix 0 0.505
vvg vg 0 0.495

* Raise pixon from 10 to 150 ns, then teston from 160 ns, through kit buffers
vpixon_in pixon_in 0 pwl(0 0 10n 0 11n {vdd} 150n {vdd} 151n 0)
xpixon pixon_in vss vss vdd vdd pixon sky130_fd_sc_hd__buf_2
vteston_in teston_in 0 pwl(0 0 160n 0 161n {vdd})
xteston teston_in vss vss vdd vdd teston sky130_fd_sc_hd__buf_2

* Device under test, with the lane tracks at vss
xdut vdd vss pix vg pixon teston vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pixel_switch

.control
save v(pixon) v(teston) i(vpix) i(vvg)
tran 0.1n 300n

* Take the switch's current with pixon high, and the test path's with teston high alone
meas tran ipix find i(vpix) at=140n
meas tran itest find i(vvg) at=290n
let ron_ohm = 0.01 / abs(ipix)
let test_kohm = 0.495 / abs(itest) / 1e3
print ron_ohm
print test_kohm
.endc

.end
