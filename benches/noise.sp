Pitskim CTIA noise in integration

.include $ROOT/circuits/ctia.sp

* supply and bias sources with their output impedance
vvdd vdd 0 {vdd}
vcm_src vcm_s 0 0.5
rcm vcm_s vcm 1k
vref_src vref_s 0 0.95
rref vref_s vref 1k
iiref vdd iref 1.5u
* Return the source's 20 MOhm to the diode's own voltage, so the DAC sees 1.5 uA exactly
eiref iref_ret 0 iref 0 1
riref iref iref_ret 20meg

* pixel on its 2 pF line, blind pixel from 1.0 V
rpix pix 0 100k
cline pix 0 2p
vblind_src blind_s 0 1.0
rblind blind_s vg 100k

* integration: pixel in, reset open, S/H tracking, comparator idle
vhigh high 0 {vdd}
vlow low 0 0
xbpix high 0 0 vdd vdd pix_sw sky130_fd_sc_hd__buf_2
xbtst low 0 0 vdd vdd test_sw sky130_fd_sc_hd__buf_2
xbfix high 0 0 vdd vdd fix_sw sky130_fd_sc_hd__buf_2
xbrst low 0 0 vdd vdd rst_sw sky130_fd_sc_hd__buf_2
xbsmp high 0 0 vdd vdd smp_sw sky130_fd_sc_hd__buf_2
xbcmp low 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

* DAC code through the same cells as in the column
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0
xbd0 b0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbd1 b1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd2 b2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd3 b3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbd4 b4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbd5 b5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbd6 b6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbd7 b7 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xid0 b0 0 0 vdd vdd db0 sky130_fd_sc_hd__inv_2
xid1 b1 0 0 vdd vdd db1 sky130_fd_sc_hd__inv_2
xid2 b2 0 0 vdd vdd db2 sky130_fd_sc_hd__inv_2
xid3 b3 0 0 vdd vdd db3 sky130_fd_sc_hd__inv_2
xid4 b4 0 0 vdd vdd db4 sky130_fd_sc_hd__inv_2
xid5 b5 0 0 vdd vdd db5 sky130_fd_sc_hd__inv_2
xid6 b6 0 0 vdd vdd db6 sky130_fd_sc_hd__inv_2
xid7 b7 0 0 vdd vdd db7 sky130_fd_sc_hd__inv_2

* column blocks
xctia vdd 0 vcm vg out rst_sw bias_ctia
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 ctia
xsh vdd 0 out held smp_sw vcm bias_ctia rst_sw
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 sample_hold
xcmp vdd 0 held vref cmp_clk bias_cmp cmp_out vcm bias_ctia rst_sw smp_sw
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 comparator
xdac vdd 0 iref vg bias_dac fix_sw d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 pix skim_dac
xpix vdd 0 pix vg pix_sw test_sw
+ iref bias_dac fix_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 pixel_switch
xbias vdd 0 bias_dac bias_ctia bias_cmp vcm held vref rst_sw smp_sw cmp_clk cmp_out
+ iref fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 column_bias
cheld held 0 0.1p

* Noiseless DC servo across Cint: it carries the window's net current and sets out 0.45 V
* above vg, and opens above a few mHz, so the loop integrates on Cint alone.
vservo out servo 0.45
lservo servo vg 1e15

* test current at vg, to refer every source to vg as a current
iin 0 vg dc 0 ac 1

.control
set appendwrite
* Write every device's contribution in ASCII, for the budget by block
set filetype=ascii
op
let supply_now = v(vdd)
set supply = "$&supply_now"

* 80 kOhm pixel at code 52
alter rpix 80k
alter vb2 dc=$supply
alter vb4 dc=$supply
alter vb5 dc=$supply
op
let op_vg = v(vg)
let op_out = v(out)
let op_vcm = v(vcm)
wrdata noise_op.txt op_vg op_out op_vcm
noise v(out) iin dec 20 0.1 1e9 1
* the spectrum is the plot before the integrated totals
setplot previous
wrdata noise_80k.txt onoise_spectrum inoise_spectrum
write noise_80k.raw

* 100 kOhm pixel at code 159
alter rpix 100k
alter vb0 dc=$supply
alter vb1 dc=$supply
alter vb2 dc=$supply
alter vb3 dc=$supply
alter vb4 dc=$supply
alter vb5 dc=0
alter vb6 dc=0
alter vb7 dc=$supply
op
let op_vg = v(vg)
let op_out = v(out)
let op_vcm = v(vcm)
wrdata noise_op.txt op_vg op_out op_vcm
noise v(out) iin dec 20 0.1 1e9 1
* the spectrum is the plot before the integrated totals
setplot previous
wrdata noise_100k.txt onoise_spectrum inoise_spectrum
write noise_100k.raw

* 120 kOhm pixel at code 230
alter rpix 120k
alter vb0 dc=0
alter vb1 dc=$supply
alter vb2 dc=$supply
alter vb3 dc=0
alter vb4 dc=0
alter vb5 dc=$supply
alter vb6 dc=$supply
alter vb7 dc=$supply
op
let op_vg = v(vg)
let op_out = v(out)
let op_vcm = v(vcm)
wrdata noise_op.txt op_vg op_out op_vcm
noise v(out) iin dec 20 0.1 1e9 1
* the spectrum is the plot before the integrated totals
setplot previous
wrdata noise_120k.txt onoise_spectrum inoise_spectrum
write noise_120k.raw
.endc
.end
