CTIA integral nonlinearity

.include $ROOT/circuits/ctia_core.sp
.include $ROOT/circuits/ctia.sp
.include $ROOT/circuits/column_bias.sp
.include $ROOT/circuits/skim_dac.sp
.include $ROOT/circuits/pixel_switch.sp
.include $ROOT/circuits/sample_hold.sp
.include $ROOT/circuits/comparator.sp

* Pick the DAC code for a 0.5 to 1.4 V ramp in 17.0 us (15.1 us fast, 18.7 us slow)
.param code=205

* Tighten the tolerances, since the fit resolves tens of microvolts
.option reltol=1e-5 vntol=1e-7 abstol=1e-14

* Supply the references through their source impedance
vvdd vdd 0 {vdd}
vcm_src vcm_s 0 0.5
rcm vcm_s vcm 1k
vref_src vref_s 0 0.95
rref vref_s vref 1k
iiref vdd iref 1.5u
* Return the source's 20 MOhm to the diode's own voltage, so the DAC sees 1.5 uA exactly
eiref iref_ret 0 iref 0 1
riref iref iref_ret 20meg

* Open the reset at 2 us through the kit buffer, and let the S/H track throughout
vrst_in rst_in 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
xbrst rst_in 0 0 vdd vdd rst_sw sky130_fd_sc_hd__buf_2
vhigh high 0 {vdd}
xbsmp high 0 0 vdd vdd smp_sw sky130_fd_sc_hd__buf_2
xbcmp 0 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xbpix high 0 0 vdd vdd pix_sw sky130_fd_sc_hd__buf_2
xbtst 0 0 0 vdd vdd test_sw sky130_fd_sc_hd__buf_2
xbfix high 0 0 vdd vdd fix_sw sky130_fd_sc_hd__buf_2

* Split the code into bits
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc6 c6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vc7 c7 0 {vdd*(floor(code/128)-2*floor(code/256))}

* Drive the DAC bits, true and complement
xbd0 c0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbd1 c1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd2 c2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd3 c3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbd4 c4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbd5 c5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbd6 c6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbd7 c7 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xid0 c0 0 0 vdd vdd db0 sky130_fd_sc_hd__inv_2
xid1 c1 0 0 vdd vdd db1 sky130_fd_sc_hd__inv_2
xid2 c2 0 0 vdd vdd db2 sky130_fd_sc_hd__inv_2
xid3 c3 0 0 vdd vdd db3 sky130_fd_sc_hd__inv_2
xid4 c4 0 0 vdd vdd db4 sky130_fd_sc_hd__inv_2
xid5 c5 0 0 vdd vdd db5 sky130_fd_sc_hd__inv_2
xid6 c6 0 0 vdd vdd db6 sky130_fd_sc_hd__inv_2
xid7 c7 0 0 vdd vdd db7 sky130_fd_sc_hd__inv_2

* Place the bias, the DAC, the pixel on its 2 pF line and the blind pixel
xbias vdd 0 bias_dac bias_ctia bias_cmp vcm held vref rst_sw smp_sw cmp_clk cmp_out
+ iref fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 column_bias
xdac vdd 0 iref vg bias_dac fix_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 pix skim_dac
xpix vdd 0 pix vg pix_sw test_sw
+ iref bias_dac fix_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 pixel_switch
rbolo pix 0 100k
cline pix 0 2p
vblind_src blind_s 0 1.0
rblind blind_s vg 100k

* Load the CTIA with the S/H and the comparator
xctia vdd 0 vcm vg out rst_sw bias_ctia
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 ctia
xsh vdd 0 out held smp_sw vcm bias_ctia rst_sw
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 sample_hold
xcmp vdd 0 held vref cmp_clk bias_cmp cmp_out vcm bias_ctia rst_sw smp_sw
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 comparator
cheld held 0 0.1p
cdone cmp_out 0 5f

.control
save v(out) v(rst_sw) v(vg)
tran 10n 26u 0 10n

* Record vg halfway up the ramp
meas tran vg_ramp find v(vg) at=10u

* Write the ramp on a uniform grid for the fit
linearize v(out) v(rst_sw)
wrdata inl_ramp.txt v(out) v(rst_sw)
.endc
.end
