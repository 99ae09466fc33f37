* div2_cmos: behavioural view
.subckt div2_cmos ckin clk2 clk2b vdd vss

* Two latches in a loop, each regenerating while it holds
Bhigh high vss V = 0.5 + 0.5*tanh((v(ckin,vss) - v(vdd,vss)/2)/0.03)
B1 vss l1 I = 1m*(v(high,vss)*(v(vdd,vss)*(0.5 - 0.5*tanh((v(l2,vss) - v(vdd,vss)/2)/0.02)) - v(l1,vss))
+ + (1 - v(high,vss))*(v(vdd,vss)*(0.5 + 0.5*tanh((v(l1,vss) - v(vdd,vss)/2)/0.05)) - v(l1,vss)))
C1 l1 vss 5f
B2 vss l2 I = 1m*((1 - v(high,vss))*(v(vdd,vss)*(0.5 + 0.5*tanh((v(l1,vss) - v(vdd,vss)/2)/0.02)) - v(l2,vss))
+ + v(high,vss)*(v(vdd,vss)*(0.5 + 0.5*tanh((v(l2,vss) - v(vdd,vss)/2)/0.05)) - v(l2,vss)))
C2 l2 vss 5f

* Kick latch 1 once its clock runs, since the loop otherwise keeps its balanced
* operating point
Ikick vss l1 PULSE(0 10u 500p 1p 1p 20p 1)

* Drive clk_2g
Bclk clk2 vss V = v(l2,vss)
Bclkb clk2b vss V = v(vdd,vss) - v(l2,vss)
.ends div2_cmos
