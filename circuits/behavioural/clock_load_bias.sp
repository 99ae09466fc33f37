* clock_load_bias: behavioural view
.subckt clock_load_bias nbias pload vdd vss

* Hold the load gate where the transistor view settles at tt, 0.427 V
Bpload pload vss V = 0.61*v(vdd,vss)
.ends clock_load_bias
