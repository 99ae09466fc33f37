* demux12_cmos: behavioural view
.subckt demux12_cmos d clk qeven qodd vdd vss

* Transparency weight, high while clk is high
Bhigh high vss V = 0.5 + 0.5*tanh((v(clk,vss) - v(vdd,vss)/2)/0.03)

* Even path, transparent low, high, low; each latch regenerates while it holds
B1 vss l1 I = 1m*((1 - v(high,vss))*(v(d,vss) - v(l1,vss)) + v(high,vss)*(v(vdd,vss)*(0.5 + 0.5*tanh((v(l1,vss) - v(vdd,vss)/2)/0.05)) - v(l1,vss)))
C1 l1 vss 5f
B2 vss l2 I = 1m*(v(high,vss)*(v(l1,vss) - v(l2,vss)) + (1 - v(high,vss))*(v(vdd,vss)*(0.5 + 0.5*tanh((v(l2,vss) - v(vdd,vss)/2)/0.05)) - v(l2,vss)))
C2 l2 vss 5f
B3 vss l3 I = 1m*((1 - v(high,vss))*(v(l2,vss) - v(l3,vss)) + v(high,vss)*(v(vdd,vss)*(0.5 + 0.5*tanh((v(l3,vss) - v(vdd,vss)/2)/0.05)) - v(l3,vss)))
C3 l3 vss 5f

* Odd path, transparent high, low
B4 vss l4 I = 1m*(v(high,vss)*(v(d,vss) - v(l4,vss)) + (1 - v(high,vss))*(v(vdd,vss)*(0.5 + 0.5*tanh((v(l4,vss) - v(vdd,vss)/2)/0.05)) - v(l4,vss)))
C4 l4 vss 5f
B5 vss l5 I = 1m*((1 - v(high,vss))*(v(l4,vss) - v(l5,vss)) + v(high,vss)*(v(vdd,vss)*(0.5 + 0.5*tanh((v(l5,vss) - v(vdd,vss)/2)/0.05)) - v(l5,vss)))
C5 l5 vss 5f

* Drive the outputs
Beven qeven vss V = v(l3,vss)
Bodd qodd vss V = v(l5,vss)
.ends demux12_cmos
