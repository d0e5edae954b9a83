Column integration for the model

.include $ROOT/circuits/ctia.sp

* benches/model.py sets the two trial codes, one level a bit: a0 to a7, then b0 to b7

* Supply and references through their source impedance
vvdd vdd 0 {vdd}
vcm_src vcm_s 0 0.5
rcm vcm_s vcm 1k
vref_src vref_s 0 0.95
rref vref_s vref 1k
iiref vdd iref 1.5u
* Return the source's 20 MOhm to the diode's own voltage, so the DAC sees 1.5 uA exactly
eiref iref_ret 0 iref 0 1
riref iref iref_ret 20meg

* Pixel on its 2 pF column line, blind pixel from 1.0 V
rbolo pix 0 100k
cline pix 0 2p
vblind_src blind_s 0 1.0
rblind_px blind_s blind 100k

* Analog column as column.sp places it, without the search logic
xctia vdd 0 vcm blind out rst_sw bias_ctia
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 ctia
xsh vdd 0 out held smp_sw vcm bias_ctia rst_sw
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 sample_hold
xcmp vdd 0 held vref cmp_clk_sw bias_cmp cmp_out vcm bias_ctia rst_sw smp_sw
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 comparator
xdac vdd 0 iref blind bias_dac fix_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 pix skim_dac
xpix vdd 0 pix blind pix_sw test_sw
+ iref bias_dac fix_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 pixel_switch
xbias vdd 0 bias_dac bias_ctia bias_cmp vcm held vref rst_sw smp_sw cmp_clk_sw cmp_out
+ iref fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 column_bias
cheld held 0 0.1p

* Two windows on the column's timing, from a settled reset
* Each window opens at integ's rise and holds at its fall, 20 us later. The comparator
* strobes and the reset closes 0.5 us after, and the code moves 1 us after that.
vlrst lrst 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 25.5u 0 25.505u {vdd} 29u {vdd} 29.005u 0 49.5u 0 49.505u {vdd})
vlsmp lsmp 0 pwl(0 0 5u 0 5.005u {vdd} 25u {vdd} 25.005u 0 29u 0 29.005u {vdd} 49u {vdd} 49.005u 0)
vlcmp lcmp 0 pwl(0 0 25.5u 0 25.505u {vdd} 26.5u {vdd} 26.505u 0 49.5u 0 49.505u {vdd})
vlpix lpix 0 {vdd}
vltest ltest 0 0
vlfix lfix 0 {vdd}
xbrst lrst 0 0 vdd vdd rst_sw sky130_fd_sc_hd__buf_2
xbsmp lsmp 0 0 vdd vdd smp_sw sky130_fd_sc_hd__buf_2
xbcmp lcmp 0 0 vdd vdd cmp_clk_sw sky130_fd_sc_hd__buf_2
xbpix lpix 0 0 vdd vdd pix_sw sky130_fd_sc_hd__buf_2
xbtst ltest 0 0 vdd vdd test_sw sky130_fd_sc_hd__buf_2
xbfix lfix 0 0 vdd vdd fix_sw sky130_fd_sc_hd__buf_2

* Code bits, moved from the first trial to the second at 26.5 us
vl0 l0 0 pwl(0 {vdd*a0} 26.5u {vdd*a0} 26.505u {vdd*b0})
vl1 l1 0 pwl(0 {vdd*a1} 26.5u {vdd*a1} 26.505u {vdd*b1})
vl2 l2 0 pwl(0 {vdd*a2} 26.5u {vdd*a2} 26.505u {vdd*b2})
vl3 l3 0 pwl(0 {vdd*a3} 26.5u {vdd*a3} 26.505u {vdd*b3})
vl4 l4 0 pwl(0 {vdd*a4} 26.5u {vdd*a4} 26.505u {vdd*b4})
vl5 l5 0 pwl(0 {vdd*a5} 26.5u {vdd*a5} 26.505u {vdd*b5})
vl6 l6 0 pwl(0 {vdd*a6} 26.5u {vdd*a6} 26.505u {vdd*b6})
vl7 l7 0 pwl(0 {vdd*a7} 26.5u {vdd*a7} 26.505u {vdd*b7})
xbd0 l0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbd1 l1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd2 l2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd3 l3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbd4 l4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbd5 l5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbd6 l6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbd7 l7 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xid0 l0 0 0 vdd vdd db0 sky130_fd_sc_hd__inv_2
xid1 l1 0 0 vdd vdd db1 sky130_fd_sc_hd__inv_2
xid2 l2 0 0 vdd vdd db2 sky130_fd_sc_hd__inv_2
xid3 l3 0 0 vdd vdd db3 sky130_fd_sc_hd__inv_2
xid4 l4 0 0 vdd vdd db4 sky130_fd_sc_hd__inv_2
xid5 l5 0 0 vdd vdd db5 sky130_fd_sc_hd__inv_2
xid6 l6 0 0 vdd vdd db6 sky130_fd_sc_hd__inv_2
xid7 l7 0 0 vdd vdd db7 sky130_fd_sc_hd__inv_2

.control
set numdgt=10
save v(out) v(held) v(blind) v(vcm) v(vref) v(rst_sw) v(smp_sw)
tran 20n 49.6u

* vg and vcm in the settled reset
meas tran vg_reset avg v(blind) from=4u to=5u
meas tran vcm_reset avg v(vcm) from=4u to=5u
meas tran vref_level avg v(vref) from=4u to=5u

* Each window from the reset's opening to the hold
meas tran open_a when v(rst_sw)=0.9 fall=1
meas tran hold_a when v(smp_sw)=0.9 fall=1
meas tran out_a find v(out) when v(smp_sw)=0.9 fall=1
meas tran held_a find v(held) at=25.495u
meas tran open_b when v(rst_sw)=0.9 fall=2
meas tran hold_b when v(smp_sw)=0.9 fall=2
meas tran out_b find v(out) when v(smp_sw)=0.9 fall=2
meas tran held_b find v(held) at=49.495u

let window_a_s = hold_a - open_a
let window_b_s = hold_b - open_b
let vg_reset_v = vg_reset
let vcm_v = vcm_reset
let vref_v = vref_level
let out_a_v = out_a
let held_a_v = held_a
let out_b_v = out_b
let held_b_v = held_b
print vg_reset_v vcm_v vref_v window_a_s window_b_s
print out_a_v held_a_v out_b_v held_b_v
.endc
.end
