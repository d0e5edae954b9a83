Column blocks at DC for the model

* Supply and references through their source impedance
vvdd vdd 0 {vdd}
iiref vdd iref 1.5u
* Return the source's 20 MOhm to the diode's own voltage, so the DAC sees 1.5 uA exactly
eiref iref_ret 0 iref 0 1
riref iref iref_ret 20meg

* Hold the DAC's vg and the pixel switch's vg apart, so each current reads alone
vholddac vgdac 0 0.5
vholdpix vgpix 0 0.5

* Pixel on its line, through the switch
rbolo pix 0 100k
cline pix 0 2p
xpix vdd 0 pix vgpix pix_sw test_sw
+ iref bias_dac fix_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 pixel_switch

* DAC with the column bias as its ibias load
xdac vdd 0 iref vgdac bias_dac fix_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 pix skim_dac
* Tracks that only pass the bias are held at vss
xbias vdd 0 bias_dac bias_ctia bias_cmp 0 0 0 0 0 0 0
+ iref fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 column_bias

* Drive the switches and code bits through kit cells, as the column does
vlpix lpix 0 {vdd}
vltest ltest 0 0
vlfix lfix 0 {vdd}
xbpix lpix 0 0 vdd vdd pix_sw sky130_fd_sc_hd__buf_2
xbtst ltest 0 0 vdd vdd test_sw sky130_fd_sc_hd__buf_2
xbfix lfix 0 0 vdd vdd fix_sw sky130_fd_sc_hd__buf_2
vl0 l0 0 0
vl1 l1 0 0
vl2 l2 0 0
vl3 l3 0 0
vl4 l4 0 0
vl5 l5 0 0
vl6 l6 0 0
vl7 l7 0 0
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
* Keep levels in shell variables, because each op opens a plot of its own
set numdgt=10
op
let high = v(vdd)
set high = "$&high"

* Read the pixel switch in normal mode
let ipix = -i(vholdpix)
let ron_pixel_ohm = (0.5 - v(pix)) / ipix
print ron_pixel_ohm

* Read the fixed source and the sink at code 0
let sink_fix_on = -i(vholddac)
set sink_fix_on = "$&sink_fix_on"
alter vlfix dc = 0
op
let i_zero_a = -i(vholddac)
set sink_zero = "$&i_zero_a"
let i_fix_a = i_zero_a - $sink_fix_on
print i_zero_a i_fix_a

* Read each bit alone, with the fixed source off
set bit_index = 0
foreach source vl0 vl1 vl2 vl3 vl4 vl5 vl6 vl7
  alter $source dc = $high
  op
  let i_bit{$bit_index}_a = -i(vholddac) - $sink_zero
  print i_bit{$bit_index}_a
  alter $source dc = 0
  let next = $bit_index + 1
  set bit_index = "$&next"
end

* Swap the pixel for the test resistor
alter vlpix dc = 0
alter vltest dc = $high
op
let r_test_ohm = 0.5 / (-i(vholdpix))
print r_test_ohm
.endc
.end
