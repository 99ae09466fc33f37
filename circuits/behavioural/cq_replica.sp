* cq_replica: behavioural view
.subckt cq_replica inp inn outp outn ncml vdd vss size=1

* Follow the input through a latch and buffer delay
Blim lim vss V = tanh(v(inp,inn)/0.05)
Rpole1 lim mid 1k
Cpole1 mid vss 10f
Rpole2 mid out 1k
Cpole2 out vss 8f
Boutp outp vss V = v(vdd,vss) - 0.15 + 0.15*v(out,vss)
Boutn outn vss V = v(vdd,vss) - 0.15 - 0.15*v(out,vss)
.ends cq_replica
