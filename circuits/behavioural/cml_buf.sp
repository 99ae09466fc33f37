* cml_buf: behavioural view
.subckt cml_buf inp inn outp outn nbias pload vdd vss size=1 pairfins=16

* Limit with one pole of about 8 ps
Blim lim vss V = tanh(v(inp,inn)/0.05)
Rpole lim out 1k
Cpole out vss 8f
Boutp outp vss V = v(vdd,vss) - 0.15 + 0.15*v(out,vss)
Boutn outn vss V = v(vdd,vss) - 0.15 - 0.15*v(out,vss)
.ends cml_buf
