* cl_pair: behavioural view
.subckt cl_pair dap dan dbp dbn qap qan qbp qbn ckp ckn ncml vdd vss size=1 holdfins=8

* Read and hold weights
Bread read vss V = 0.5 + 0.5*tanh(v(ckp,ckn)/0.04)

* Latch A reads while ckp is high, latch B while it is low
* Scale the hold strength with holdfins, so that the 4 GHz stages' larger hold source holds harder.
Ba vss la I = 0.15m*(v(read,vss)*tanh(v(dap,dan)/0.05) + 1.6*holdfins/8*(1 - v(read,vss))*tanh(v(la,vss)/0.05)) - v(la,vss)/1k
Ca la vss 10f
Bb vss lb I = 0.15m*((1 - v(read,vss))*tanh(v(dbp,dbn)/0.05) + 1.6*holdfins/8*v(read,vss)*tanh(v(lb,vss)/0.05)) - v(lb,vss)/1k
Cb lb vss 10f

* Inserted buffers
Bqap qap vss V = v(vdd,vss) - 0.15 + 0.15*tanh(v(la,vss)/0.05)
Bqan qan vss V = v(vdd,vss) - 0.15 - 0.15*tanh(v(la,vss)/0.05)
Bqbp qbp vss V = v(vdd,vss) - 0.15 + 0.15*tanh(v(lb,vss)/0.05)
Bqbn qbn vss V = v(vdd,vss) - 0.15 - 0.15*tanh(v(lb,vss)/0.05)
.ends cl_pair
