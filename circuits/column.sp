* Pitskim column

* The search logic runs as a d_cosim instance of model sar_logic_vvp, which the testbench
* binds to the compiled logic. Its ports follow rtl/sar_logic_cosim.sv, MSB first.
.subckt column vdd vss vcm vref iref pix blind held
+ clk rst_n cal integ test tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ code7 code6 code5 code4 code3 code2 code1 code0 done stalled

* analog cells, drawn and abutted
* The cells meet at the pin plan's positions, so their extractions hold every wire between
* them and no estimate remains here. The drivers' wires to the bottom edge of column_analog
* lie in the logic's die, which is not drawn yet, and carry no estimate either.
xana vdd vss vcm vref iref pix blind held rst_sw smp_sw cmp_clk_sw cmp_out
+ fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 column_analog

* logic inputs
ain [clk rst_n cal integ test cmp_out tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0]
+ [d_clk d_rst_n d_cal d_integ d_test d_cmp d_tc7 d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0]
+ logic_in
* One threshold: a band between two would pass X, and every clock edge would reach the logic
* as two rising edges.
.model logic_in adc_bridge(in_low=0.9 in_high=0.9)

* search logic
alogic [d_clk d_rst_n d_cal d_integ d_test d_cmp d_tc7 d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0]
+ [d_rst d_smp d_cmp_clk d_pix d_test_on d_fix d_done d_stalled
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] sar_logic_vvp

* logic outputs; each drives a kit cell before any switch
aout [d_rst d_smp d_cmp_clk d_pix d_test_on d_fix d_done d_stalled
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [l_rst l_smp l_cmp_clk l_pix l_test_on l_fix l_done l_stalled
+ l_code7 l_code6 l_code5 l_code4 l_code3 l_code2 l_code1 l_code0] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1.8 out_undef=0 t_rise=1n t_fall=1n)

* switch drivers
xbrst l_rst vss vss vdd vdd rst_sw sky130_fd_sc_hd__buf_2
xbsmp l_smp vss vss vdd vdd smp_sw sky130_fd_sc_hd__buf_2
xbcmp l_cmp_clk vss vss vdd vdd cmp_clk_sw sky130_fd_sc_hd__buf_2
xbpix l_pix vss vss vdd vdd pix_sw sky130_fd_sc_hd__buf_2
xbtst l_test_on vss vss vdd vdd test_sw sky130_fd_sc_hd__buf_2
xbfix l_fix vss vss vdd vdd fix_sw sky130_fd_sc_hd__buf_2

* DAC bit drivers, true and complement
xbd0 l_code0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xbd1 l_code1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd2 l_code2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd3 l_code3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xbd4 l_code4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xbd5 l_code5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xbd6 l_code6 vss vss vdd vdd d6 sky130_fd_sc_hd__buf_2
xbd7 l_code7 vss vss vdd vdd d7 sky130_fd_sc_hd__buf_2
xid0 l_code0 vss vss vdd vdd db0 sky130_fd_sc_hd__inv_2
xid1 l_code1 vss vss vdd vdd db1 sky130_fd_sc_hd__inv_2
xid2 l_code2 vss vss vdd vdd db2 sky130_fd_sc_hd__inv_2
xid3 l_code3 vss vss vdd vdd db3 sky130_fd_sc_hd__inv_2
xid4 l_code4 vss vss vdd vdd db4 sky130_fd_sc_hd__inv_2
xid5 l_code5 vss vss vdd vdd db5 sky130_fd_sc_hd__inv_2
xid6 l_code6 vss vss vdd vdd db6 sky130_fd_sc_hd__inv_2
xid7 l_code7 vss vss vdd vdd db7 sky130_fd_sc_hd__inv_2

* tester outputs
xodone l_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xostl l_stalled vss vss vdd vdd stalled sky130_fd_sc_hd__buf_2
xoc0 l_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xoc1 l_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xoc2 l_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xoc3 l_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xoc4 l_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xoc5 l_code5 vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xoc6 l_code6 vss vss vdd vdd code6 sky130_fd_sc_hd__buf_2
xoc7 l_code7 vss vss vdd vdd code7 sky130_fd_sc_hd__buf_2
.ends column
