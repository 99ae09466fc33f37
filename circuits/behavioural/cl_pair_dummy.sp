* cl_pair_dummy: behavioural view
.subckt cl_pair_dummy dap dan qap qan ckp ckn ncml vdd vss size=1 holdfins=8

* Latch A reads while ckp is high
Bread read vss V = 0.5 + 0.5*tanh(v(ckp,ckn)/0.04)
* Scale the hold strength with holdfins, as in cl_pair.
Ba vss la I = 0.15m*(v(read,vss)*tanh(v(dap,dan)/0.05) + 1.6*holdfins/8*(1 - v(read,vss))*tanh(v(la,vss)/0.05)) - v(la,vss)/1k
Ca la vss 10f

* Inserted buffer
Bqap qap vss V = v(vdd,vss) - 0.15 + 0.15*tanh(v(la,vss)/0.05)
Bqan qan vss V = v(vdd,vss) - 0.15 - 0.15*tanh(v(la,vss)/0.05)
.ends cl_pair_dummy
