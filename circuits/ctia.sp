* CTIA

* Join the op-amp output to out
.subckt ctia vdd vss vcm vg out rst ibias
xcore vdd vss vcm vg out out rst ibias ctia_core
.ends ctia
