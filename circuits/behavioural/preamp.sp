* preamp: behavioural view
.subckt preamp inp inn thp thn outp outn ncml vdd vss

* Subtract the threshold and amplify
Bdiff diff vss V = 0.12*tanh(4*(v(inp,inn) - v(thp,thn))/0.24)
Rpole diff out 1k
Cpole out vss 6f
Boutp outp vss V = v(vdd,vss) - 0.12 + v(out,vss)
Boutn outn vss V = v(vdd,vss) - 0.12 - v(out,vss)
.ends preamp
