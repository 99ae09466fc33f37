* cml2cmos: behavioural view
.subckt cml2cmos inp inn out nbias vdd vss

* Slice and drive the rails
Blim lim vss V = 0.5 + 0.5*tanh(v(inp,inn)/0.03)
Rpole lim mid 1k
Cpole mid vss 8f
Bout out vss V = v(vdd,vss)*v(mid,vss)
.ends cml2cmos
