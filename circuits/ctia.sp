* CTIA

* Join the op-amp output to out
.subckt ctia vdd vss vcm vg out rst ibias
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7
xcore vdd vss vcm vg out out rst ibias
+ iref bias_dac fix_sw pix_sw test_sw d0 d1 d2 d3 d4 d5 d6 d7
+ db0 db1 db2 db3 db4 db5 db6 db7 ctia_core
.ends ctia
