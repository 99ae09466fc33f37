* div2_cml: behavioural view
.subckt div2_cml ckp ckn ip in qp qn nbias pload vdd vss

* Latch I reads the inverted Q while ckp is high, latch Q reads I while it is low
Bread read vss V = 0.5 + 0.5*tanh(v(ckp,ckn)/0.04)
Bi vss li I = 0.15m*(v(read,vss)*tanh(-v(lq,vss)/0.05) + 1.6*(1 - v(read,vss))*tanh(v(li,vss)/0.05)) - v(li,vss)/1k
Ci li vss 10f
Bq vss lq I = 0.15m*((1 - v(read,vss))*tanh(v(li,vss)/0.05) + 1.6*v(read,vss)*tanh(v(lq,vss)/0.05)) - v(lq,vss)/1k
Cq lq vss 10f

* Offset latch I by a microvolt, so that the loop leaves its balanced operating point
Istart vss li 1n

* Drive CML levels
Bip ip vss V = v(vdd,vss) - 0.15 + 0.15*tanh(v(li,vss)/0.05)
Bin in vss V = v(vdd,vss) - 0.15 - 0.15*tanh(v(li,vss)/0.05)
Bqp qp vss V = v(vdd,vss) - 0.15 + 0.15*tanh(v(lq,vss)/0.05)
Bqn qn vss V = v(vdd,vss) - 0.15 - 0.15*tanh(v(lq,vss)/0.05)
.ends div2_cml
