Drawn CTIA core integral nonlinearity

* Tighten the tolerances, since the fit resolves tens of microvolts
.option reltol=1e-5 vntol=1e-7 abstol=1e-14

* Pick the pixel for a 0.5 to 1.4 V ramp in 16.3 us
* 0.5 V / 85 kOhm less the blind pixel's 5 uA leaves 0.88 uA on Cint, with no DAC.
.param rpix=85k

* Supply the references through their source impedance
vvdd vdd 0 {vdd}
vcm_src vcm_s 0 0.5
rcm vcm_s vcm 1k

* Sink the 1.5 uA bias with 20 MOhm returned to the diode's own voltage
iibias ibias 0 1.5u
eibias ibias_ret 0 ibias 0 1
ribias ibias ibias_ret 20meg

* Open the reset at 2 us through a kit buffer, and let the S/H track throughout
vrst_in rst_in 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
xbrst rst_in 0 0 vdd vdd rst_sw sky130_fd_sc_hd__buf_2
vhigh high 0 {vdd}
xbsmp high 0 0 vdd vdd smp_sw sky130_fd_sc_hd__buf_2

* Drive vg from the pixel on its 2 pF line and the blind pixel
rbolo vg 0 {rpix}
cline vg 0 2p
vblind_src blind_s 0 1.0
rblind blind_s vg 100k

* Join amp and out as the ctia wrapper does, and load out with the S/H
* Tie the through nets of the lane to ground
xctia vdd 0 vcm vg out out rst_sw ibias
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ctia_core
xsh vdd 0 out held smp_sw vcm ibias rst_sw
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sample_hold

* Stand in for the preamplifier's 20/2 um input gate on held
cheld held 0 0.2p

.control
save v(out) v(rst_sw) v(vg)
tran 10n 26u 0 10n

* Write the ramp on a uniform grid for the fit
linearize v(out) v(rst_sw)
wrdata inl_ramp.txt v(out) v(rst_sw)
.endc
.end
