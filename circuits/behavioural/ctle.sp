* ctle: behavioural view
.subckt ctle inp inn outp outn code0 code1 code2 ncml vdd vss

* Read the code
Bcode code vss V = (v(code0,vss) > v(vdd,vss)/2) + 2*(v(code1,vss) > v(vdd,vss)/2) + 4*(v(code2,vss) > v(vdd,vss)/2)

* Split the input into a low band and its high-frequency rest
Bin vin vss V = v(inp,inn)
Rlow vin low 1k
Clow low vss 53f

* Mix the bands, peaking grows with code, then limit
Bmix mix vss V = 1.4*tanh((v(low,vss) + (0.6 + 0.25*v(code,vss))*(v(vin,vss) - v(low,vss)))/0.5)*0.5
Rpole mix out 1k
Cpole out vss 8f
Boutp outp vss V = 0.72*v(vdd,vss) + v(out,vss)/2
Boutn outn vss V = 0.72*v(vdd,vss) - v(out,vss)/2
.ends ctle
