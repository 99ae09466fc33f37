* ckbuf_cml: behavioural view
.subckt ckbuf_cml inp inn outp outn nbias pload vdd vss

* Terminate 100 ohm about a floating centre tap
Rtp inp tap 50
Rtn inn tap 50
Ctap tap vss 1p

* Limit and buffer
Blim lim vss V = tanh(v(inp,inn)/0.05)
Rpole lim out 1k
Cpole out vss 5f
Boutp outp vss V = v(vdd,vss) - 0.15 + 0.15*v(out,vss)
Boutn outn vss V = v(vdd,vss) - 0.15 - 0.15*v(out,vss)
.ends ckbuf_cml
