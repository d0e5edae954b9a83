Comparator bench

.param a1=0.95 a2=0.95 a3=0.95 a4=0.95 a5=0.95 a6=0.95 a7=0.95

* Supplies, with the comparator on its own source
vdd vdd 0 {vdd}
vddcmp vddcmp 0 {vdd}
vss vss 0 0

* Preamplifier bias
ibias vdd ibias 1.5u

* Reference through 10 kOhm
vref refsrc 0 0.95
rref refsrc inn 10k

* Held line through 5 kOhm with its 1.1 pF, one level for each strobe, stepped 0.4 us before it
vinp inpsrc 0 pwl(0 {a1} 0.7u {a1} 0.705u {a2} 1.7u {a2} 1.705u {a3} 2.7u {a3} 2.705u {a4}
+ 3.7u {a4} 3.705u {a5} 4.7u {a5} 4.705u {a6} 5.7u {a6} 5.705u {a7})
rinp inpsrc inp 5k
cinp inp vss 1.1p

* Strobe at 1 MHz through the kit buffer, rising at 0.1 us and every 1 us after
vclka clka 0 pulse(0 {vdd} 0.1u 5n 5n 495n 1u)
xclkbuf clka vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* Device under test, loaded by a logic input
* Passing tracks held at vss
xdut vddcmp vss inp inn clk ibias out
+ vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss comparator
xoutbuf out vss vss vdd vdd outbuf sky130_fd_sc_hd__buf_2

.option noinit

.control

* Limit the step to 50 ps in the trip and timing runs. A 2 ns step moved the trip point by 0.3 mV.
set fine = 50p

* Keep the figures and search state in the constant plot across resets
setplot const
let offset_mv = 0
let decide_ns = 0
let wrong_decisions = 0
let current_ua = 0
let low = -0.02
let high = 0.02
let middle = 0
let bracket = 0
let half = 0.9
let top = 1.6
let bottom = 0.2
let strobe = 1

* Take the logic thresholds from the supply
op
let const.half = v(vdd) / 2
let const.top = 0.9 * v(vdd)
let const.bottom = 0.1 * v(vdd)

* Check that the search range brackets the trip point
foreach side -0.02 0.02
  let level = 0.95 + $side
  alterparam a1 = $&level
  reset
  tran 1n 0.15u 0 $fine
  meas tran out_end find v(out) at=0.15u
  if $side < 0
    if out_end < const.half
      let const.bracket = const.bracket + 1
    end
  else
    if out_end > const.half
      let const.bracket = const.bracket + 1
    end
  end
end

* Halve the range twelve times, one strobe a trial
if const.bracket = 2
  repeat 12
    let const.middle = (const.low + const.high) / 2
    let level = 0.95 + const.middle
    alterparam a1 = $&level
    reset
    tran 1n 0.15u 0 $fine
    meas tran out_end find v(out) at=0.15u
    if out_end > const.half
      let const.high = const.middle
    else
      let const.low = const.middle
    end
  end
  let const.offset_mv = (const.low + const.high) / 2 * 1e3
else
  echo "trip point outside +/-20 mV, offset not measured"
end

* Strobe 1 mV below, above and below the trip point
let below = 0.95 + const.offset_mv / 1e3 - 1m
let above = 0.95 + const.offset_mv / 1e3 + 1m
alterparam a1 = $&below
alterparam a2 = $&above
alterparam a3 = $&below
reset
tran 1n 2.2u 0 $fine
meas tran decide_rise trig v(clk) val=$&const.half rise=2 targ v(out) val=$&const.top rise=1 td=1.1u
meas tran decide_fall trig v(clk) val=$&const.half rise=3 targ v(out) val=$&const.bottom fall=1 td=2.1u
let const.decide_ns = max(decide_rise, decide_fall) * 1e9

* Strobe railed and range-end inputs, each decision read 0.4 us after its strobe
alterparam a1 = 1.7
alterparam a2 = 0.3
alterparam a3 = 1.7
alterparam a4 = 0.3
alterparam a5 = 1.4
alterparam a6 = 0.5
alterparam a7 = 1.7
reset
tran 2n 6.6u
foreach expected 1 0 1 0 1 0 1
  let when = const.strobe * 1u - 0.5u
  meas tran out_read find v(out) at=$&when
  if $expected = 1
    if out_read < const.half
      let const.wrong_decisions = const.wrong_decisions + 1
    end
  else
    if out_read > const.half
      let const.wrong_decisions = const.wrong_decisions + 1
    end
  end
  let const.strobe = const.strobe + 1
end

* Average the comparator supply over two cycles
meas tran supply_avg avg i(vddcmp) from=2u to=4u
let const.current_ua = -supply_avg * 1e6

setplot const
if bracket = 2
  print offset_mv
end
print decide_ns
print wrong_decisions
print current_ua
.endc

.end
