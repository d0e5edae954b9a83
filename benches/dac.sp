Skimming DAC transfer at every code

.include $ROOT/circuits/skim_dac.sp

* Supply
vsupply vdd 0 {vdd}

* Source iref from the bench's own PMOS mirror (8/8, about 1 V source-gate at 1.5 uA)
iset pref 0 1.5u
xrefdiode pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefout iref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Load ibias with a column bias diode (8/8) through an ammeter
vbiasmeter biasload ibias 0
xbiasload biasload biasload vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Hold vg at the virtual ground
vhold vg 0 0.5

* Decode the swept code into bit levels
* vcode is swept from 0 to 255, and each bit drives its cells through 1 kOhm.
vcode code 0 0
bcode0 level0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bcode1 level1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bcode2 level2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bcode3 level3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bcode4 level4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bcode5 level5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bcode6 level6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bcode7 level7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
rcode0 level0 code0 1k
rcode1 level1 code1 1k
rcode2 level2 code2 1k
rcode3 level3 code3 1k
rcode4 level4 code4 1k
rcode5 level5 code5 1k
rcode6 level6 code6 1k
rcode7 level7 code7 1k

* Drive each bit and its complement as the column does
xbuffer0 code0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuffer1 code1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuffer2 code2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuffer3 code3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuffer4 code4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuffer5 code5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbuffer6 code6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbuffer7 code7 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xinverter0 code0 0 0 vdd vdd db0 sky130_fd_sc_hd__inv_2
xinverter1 code1 0 0 vdd vdd db1 sky130_fd_sc_hd__inv_2
xinverter2 code2 0 0 vdd vdd db2 sky130_fd_sc_hd__inv_2
xinverter3 code3 0 0 vdd vdd db3 sky130_fd_sc_hd__inv_2
xinverter4 code4 0 0 vdd vdd db4 sky130_fd_sc_hd__inv_2
xinverter5 code5 0 0 vdd vdd db5 sky130_fd_sc_hd__inv_2
xinverter6 code6 0 0 vdd vdd db6 sky130_fd_sc_hd__inv_2
xinverter7 code7 0 0 vdd vdd db7 sky130_fd_sc_hd__inv_2

* Drive fixon from a buffer, selected by vfixsel (1 = high)
vfixsel fixsel 0 1
bfixon fixlevel 0 v = {vdd} * v(fixsel)
rfixon fixlevel fixin 1k
xbufferfix fixin 0 0 vdd vdd fixon sky130_fd_sc_hd__buf_2

* Hold the pixel line that passes the DAC at its DC level
vpix pix 0 0.5

xdac vdd 0 iref vg ibias fixon d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 pix skim_dac

.control
* Measure the fixed source at code 0, on and off
op
let ifix_na = i(vhold) * 1e9
let ibias_na = i(vbiasmeter) * 1e9
let viref = v(iref)
print ifix_na ibias_na viref
alter vfixsel dc = 0
op
let ifix_off_na = i(vhold) * 1e9
print ifix_off_na
alter vfixsel dc = 1

* Sweep every code and write the current sunk from vg
dc vcode 0 255 1
let sink = -i(vhold)
wrdata dac_codes.txt sink
.endc

.end
