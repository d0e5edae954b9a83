* Pitskim analog column

* The six drawn cells as they abut, skim_dac at the array edge and column_bias at the bottom.
* The blind pixel line is the virtual ground net itself, and out joins the op-amp output (amp)
* where ctia_core meets sample_hold.
.subckt column_analog vdd vss vcm vref iref pix blind held rst smp cmp_clk cmp_out
+ fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7

xdac vdd vss iref blind bias_dac fix_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 pix skim_dac
xpix vdd vss pix blind pix_sw test_sw
+ iref bias_dac fix_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 pixel_switch
xctia vdd vss vcm blind out out rst bias_ctia
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 ctia_core
xsh vdd vss out held smp vcm bias_ctia rst
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 sample_hold
xcmp vdd vss held vref cmp_clk bias_cmp cmp_out vcm bias_ctia rst smp
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 comparator
xbias vdd vss bias_dac bias_ctia bias_cmp vcm held vref rst smp cmp_clk cmp_out
+ iref fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 column_bias

.ends column_analog
