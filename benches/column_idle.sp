Pitskim analog column idle current

.include $ROOT/circuits/column_analog.sp

* Supply ramp, with the switch drivers and the references on supplies of their own
vvdd vdd 0 pwl(0 0 10u {vdd})
vdrv vdrv 0 pwl(0 0 10u {vdd})
vcm_src vcm_s 0 0.5
rcm vcm_s vcm 1k
vref_src vref_s 0 0.95
rref vref_s vref 1k
viref_src viref 0 {vdd}
iiref viref iref pwl(0 0 10u 1.5u)

* Pixel on its 2 pF line, blind pixel from 1.0 V
rbolo pix 0 100k
cline pix 0 2p
vblind_src blind_s 0 1.0
rblind_px blind_s blind 100k

* Hold the logic's reset state: CTIA in reset, S/H holding, comparator idle, pixel and fixed
* source on, code 128
xbrst vdrv 0 0 vdrv vdrv rst sky130_fd_sc_hd__buf_2
xbsmp 0 0 0 vdrv vdrv smp sky130_fd_sc_hd__buf_2
xbcmp 0 0 0 vdrv vdrv cmp_clk sky130_fd_sc_hd__buf_2
xbfix vdrv 0 0 vdrv vdrv fix_sw sky130_fd_sc_hd__buf_2
xbpix vdrv 0 0 vdrv vdrv pix_sw sky130_fd_sc_hd__buf_2
xbtst 0 0 0 vdrv vdrv test_sw sky130_fd_sc_hd__buf_2
xbd7 vdrv 0 0 vdrv vdrv d7 sky130_fd_sc_hd__buf_2
xbb7 0 0 0 vdrv vdrv db7 sky130_fd_sc_hd__buf_2
xbd6 0 0 0 vdrv vdrv d6 sky130_fd_sc_hd__buf_2
xbb6 vdrv 0 0 vdrv vdrv db6 sky130_fd_sc_hd__buf_2
xbd5 0 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_2
xbb5 vdrv 0 0 vdrv vdrv db5 sky130_fd_sc_hd__buf_2
xbd4 0 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_2
xbb4 vdrv 0 0 vdrv vdrv db4 sky130_fd_sc_hd__buf_2
xbd3 0 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
xbb3 vdrv 0 0 vdrv vdrv db3 sky130_fd_sc_hd__buf_2
xbd2 0 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
xbb2 vdrv 0 0 vdrv vdrv db2 sky130_fd_sc_hd__buf_2
xbd1 0 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
xbb1 vdrv 0 0 vdrv vdrv db1 sky130_fd_sc_hd__buf_2
xbd0 0 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
xbb0 vdrv 0 0 vdrv vdrv db0 sky130_fd_sc_hd__buf_2

xcol vdd 0 vcm vref iref pix blind held rst smp cmp_clk cmp_out
+ fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 column_analog

* Loads outside the column
cheld held 0 0.1p
ccmp cmp_out 0 5f

.control
save i(vvdd)
tran 1u 120u

* Read the current twice, 100 us after the ramp, and give it only if the two readings agree
meas tran early avg i(vvdd) from=100u to=110u
meas tran late avg i(vvdd) from=110u to=120u
let idle_ua = -late*1e6
let drift_pct = 100*abs(late - early)/abs(late)
echo "drift_pct = $&drift_pct"
if drift_pct < 0.5
  echo "idle_ua = $&idle_ua"
else
  echo "the supply current has not settled by 120 us"
end
.endc
.end
