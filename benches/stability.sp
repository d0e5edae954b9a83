CTIA loop gain by double injection

.include $ROOT/circuits/ctia_core.sp
.include $ROOT/circuits/ctia.sp
.include $ROOT/circuits/column_bias.sp
.include $ROOT/circuits/skim_dac.sp
.include $ROOT/circuits/pixel_switch.sp
.include $ROOT/circuits/sample_hold.sp
.include $ROOT/circuits/comparator.sp

.param vset=0 rst_on=0 smp_on=1 probe_v=1 probe_i=0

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

* Set the control levels
vhigh high 0 {vdd}
vrst_in rst_in 0 {rst_on*vdd}
vsmp_in smp_in 0 {smp_on*vdd}

* Drive the switches through kit cells
xbrst rst_in 0 0 vdd vdd rst_sw sky130_fd_sc_hd__buf_2
xbsmp smp_in 0 0 vdd vdd smp_sw sky130_fd_sc_hd__buf_2
xbcmp 0 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xbpix high 0 0 vdd vdd pix_sw sky130_fd_sc_hd__buf_2
xbtst 0 0 0 vdd vdd test_sw sky130_fd_sc_hd__buf_2
xbfix high 0 0 vdd vdd fix_sw sky130_fd_sc_hd__buf_2

* Drive DAC code 128, true and complement
xbd0 0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbd1 0 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd2 0 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd3 0 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbd4 0 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbd5 0 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbd6 0 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbd7 high 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xid0 0 0 0 vdd vdd db0 sky130_fd_sc_hd__inv_2
xid1 0 0 0 vdd vdd db1 sky130_fd_sc_hd__inv_2
xid2 0 0 0 vdd vdd db2 sky130_fd_sc_hd__inv_2
xid3 0 0 0 vdd vdd db3 sky130_fd_sc_hd__inv_2
xid4 0 0 0 vdd vdd db4 sky130_fd_sc_hd__inv_2
xid5 0 0 0 vdd vdd db5 sky130_fd_sc_hd__inv_2
xid6 0 0 0 vdd vdd db6 sky130_fd_sc_hd__inv_2
xid7 high 0 0 vdd vdd db7 sky130_fd_sc_hd__inv_2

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

* Break the loop between the op-amp output (amp) and out
* vprobe drives out from amp and iprobe injects into amp, one at a time. With Tv = -v(amp)/v(out)
* and Ti = (1 + i(vprobe))/(-i(vprobe)), the loop gain is (Tv Ti - 1)/(Tv + Ti + 2), which holds
* with loads on both sides of the break.
xctia vdd 0 vcm vg out amp rst_sw bias_ctia
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 ctia_core
vprobe out amp dc 0 ac {probe_v}
iprobe 0 amp dc 0 ac {probe_i}

* Hold out - vg with a DC servo that is open at every frequency of interest
lservo out servo 1e16
vservo servo vg dc {vset}

* Load out with the S/H and the comparator, which stays in reset
xsh vdd 0 out held smp_sw vcm bias_ctia rst_sw
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 sample_hold
xcmp vdd 0 held vref cmp_clk bias_cmp cmp_out vcm bias_ctia rst_sw smp_sw
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 comparator
cheld held 0 0.1p
cdone cmp_out 0 5f

.control

* Keep the results in the constants plot
let pm_min = 360
let op_ok = 1
let measured = 0
let headroom_min = 10
let pm = 0
let pm_int_low = 0
let pm_int_high = 0
let pm_reset = 0
let ugf_int_low = 0
let ugf_int_high = 0
let ugf_reset = 0
let a0_low = 0
let a0_high = 0

* Take reset first: its unity-gain loop puts vg at vcm plus the op-amp's own offset, which the
* integration cases must then reproduce
let vg_ref = 0
foreach case 3 1 2

  * Set the case: integration at out 0.5 V, at out 1.4 V, then reset
  if $case = 1
    set name = int_low
    let vset_now = 0
    alterparam vset = 0
    alterparam rst_on = 0
    alterparam smp_on = 1
  end
  if $case = 2
    set name = int_high
    let vset_now = 0.9
    alterparam vset = 0.9
    alterparam rst_on = 0
    alterparam smp_on = 1
  end
  if $case = 3
    set name = reset
    let vset_now = 0
    alterparam vset = 0
    alterparam rst_on = 1
    alterparam smp_on = 0
  end

  * Check the operating point
  alterparam probe_v = 1
  alterparam probe_i = 0
  reset
  op
  let vg_op = v(vg)
  let out_op = v(out)
  let out_error_mv = (v(out) - v(vg) - vset_now)*1e3
  let headroom = v(vdd) - v(xctia.tail)
  echo "vg_$name = $&vg_op"
  echo "out_$name = $&out_op"

  * Allow a mismatch sample's offset in reset, up to 5 sigma, and hold the others to it
  if $case = 3
    let vg_ref = v(vg)
    let vg_error_mv = (v(vg) - v(vcm))*1e3
    let vg_limit_mv = 5
  else
    let vg_error_mv = (v(vg) - vg_ref)*1e3
    let vg_limit_mv = 1
  end
  if abs(vg_error_mv) > vg_limit_mv or abs(out_error_mv) > 1
    echo "$name: operating point off by $&vg_error_mv mV at vg and $&out_error_mv mV at out"
    let op_ok = 0
  end
  if headroom < headroom_min
    let headroom_min = headroom
  end

  * Inject a voltage, keep Tv and the op-amp gain
  ac dec 20 0.1 1e9
  set voltage_plot = $curplot
  let tv = -v(amp)/v(out)
  let aol = -v(amp)/v(vg)

  * Inject a current and combine the two
  alterparam probe_v = 0
  alterparam probe_i = 1
  reset
  ac dec 20 0.1 1e9
  let tv = {$voltage_plot}.tv
  let ti = (1 + i(vprobe))/(-i(vprobe))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  let ugf = -1
  let phase_u = 0
  meas ac ugf when loop_mag=1 fall=last
  meas ac phase_u find loop_phase when loop_mag=1 fall=last
  wrdata loop_gain_{$name}.txt loop_mag loop_phase
  if ugf < 0
    echo "$name: the loop gain never falls through 1"
  else
    let measured = measured + 1
  end

  * Fold the phase margin into -180 to 180 degrees
  let pm = 180 + phase_u
  while pm > 180
    let pm = pm - 360
  end
  while pm <= -180
    let pm = pm + 360
  end
  if pm < pm_min
    let pm_min = pm
  end
  let a0_db = db({$voltage_plot}.aol[0])
  if $case = 1
    let pm_int_low = pm
    let ugf_int_low = ugf/1e6
    let a0_low = a0_db
  end
  if $case = 2
    let pm_int_high = pm
    let ugf_int_high = ugf/1e6
    let a0_high = a0_db
  end
  if $case = 3
    let pm_reset = pm
    let ugf_reset = ugf/1e6
  end
end

* Report, withholding the phase margin unless all three cases were measured at their
* intended operating points
echo "headroom_v = $&headroom_min"
echo "a0_out_0v5_db = $&a0_low"
echo "a0_out_1v4_db = $&a0_high"
echo "ugf_int_low_mhz = $&ugf_int_low"
echo "ugf_int_high_mhz = $&ugf_int_high"
echo "ugf_reset_mhz = $&ugf_reset"
if op_ok = 1 and measured = 3
  echo "pm_int_low_deg = $&pm_int_low"
  echo "pm_int_high_deg = $&pm_int_high"
  echo "pm_reset_deg = $&pm_reset"
  echo "pm_deg = $&pm_min"
else
  echo "operating point out of place or a case unmeasured: phase margin withheld"
end
.endc
.end
