Sample-and-hold bench

.param vin=0.95 vafter=0.95 iprobe=0

* Supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.95
ibias vdd ibias 1.5u

* CTIA output through 5 kOhm, moved to vafter 100 ns after the hold
vsrc src 0 pwl(0 {vin} 120n {vin} 125n {vafter})
rsrc src in 5k

* Sample clock through the kit buffer, hold at 20 ns
vsmpa smpa 0 pwl(0 {vdd} 20n {vdd} 25n 0)
xsmpbuf smpa vss vss vdd vdd smp sky130_fd_sc_hd__buf_2

* Device under test
* Tie the through nets to vss
xdut vdd vss in held smp vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss sample_hold

* Comparator load, held in reset
vclka clka 0 0
xclkbuf clka vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
* Passing tracks held at vss
xcmp vdd vss held vref clk ibias out
+ vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss comparator
xoutbuf out vss vss vdd vdd outbuf sky130_fd_sc_hd__buf_2

* Wire load estimate of the held line outside the block
cheld held vss 0.1p

* Probe current for Ron, zero in the transients
iprobe held vss {iprobe}

.option noinit

.control

* Keep the figures in the constant plot across resets
setplot const
let ron_max_kohm = 0
let pedestal_max_mv = 0
let droop_mv = 0

* Sweep Ron in track from 0.5 to 1.4 V
alterparam iprobe = 1u
reset
dc vsrc 0.5 1.4 0.1
let ron = (v(in) - v(held)) / 1u
print ron
let const.ron_max_kohm = vecmax(ron) / 1e3
alterparam iprobe = 0
reset

* Measure the pedestal at each input, 50 ns after the hold. The step is capped at 10 ps
* because the default 1 ns step misses most of the injected charge.
foreach level 0.5 0.6 0.7 0.8 0.9 0.95 1.0 1.1 1.2 1.3 1.4
  alterparam vin = $level
  alterparam vafter = $level
  reset
  tran 1n 70n 0 10p
  meas tran held_after find v(held) at=70n
  let pedestal = (held_after - $level) * 1e3
  echo "input $level V pedestal $&pedestal mV"
  if abs(pedestal) > const.pedestal_max_mv
    let const.pedestal_max_mv = abs(pedestal)
  end
end

* Measure droop over 2 us with the source swung across the linear range. Droop is taken
* from 100 ns after the hold, so a coarser step than the pedestal's is enough.
foreach case 1 2
  if $case = 1
    alterparam vin = 1.4
    alterparam vafter = 0.5
  else
    alterparam vin = 0.5
    alterparam vafter = 1.4
  end
  reset
  tran 2n 2.12u 0 100p
  meas tran held_start find v(held) at=120n
  meas tran held_end find v(held) at=2.12u
  let droop = (held_end - held_start) * 1e3
  echo "droop case $case $&droop mV"
  if abs(droop) > const.droop_mv
    let const.droop_mv = abs(droop)
  end
end

setplot const
print ron_max_kohm
print pedestal_max_mv
print droop_mv
.endc

.end
