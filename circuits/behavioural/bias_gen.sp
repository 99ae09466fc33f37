* bias_gen: behavioural view
.subckt bias_gen iref nbias ncml vdd vss

* Sink the reference current
Rref iref vss 15k

* Hold the gate voltages that give 10 uA a fin at tt
Bnbias nbias vss V = 0.305
Bncml ncml vss V = 0.305
.ends bias_gen
