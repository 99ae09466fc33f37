* offset_dac: behavioural view
.subckt offset_dac code0 code1 code2 code3 code4 code5 code6 code7 outp outn ncml vdd vss

* Weigh the code bits
Bcode code vss V = (v(code0,vss) > v(vdd,vss)/2) + 2*(v(code1,vss) > v(vdd,vss)/2)
+ + 4*(v(code2,vss) > v(vdd,vss)/2) + 8*(v(code3,vss) > v(vdd,vss)/2)
+ + 16*(v(code4,vss) > v(vdd,vss)/2) + 32*(v(code5,vss) > v(vdd,vss)/2)
+ + 64*(v(code6,vss) > v(vdd,vss)/2) + 128*(v(code7,vss) > v(vdd,vss)/2)

* Drive the threshold about the CTLE output common mode
Boutp outp vss V = 0.72*v(vdd,vss) + (v(code,vss) - 127.5)*3.1m/2
Boutn outn vss V = 0.72*v(vdd,vss) - (v(code,vss) - 127.5)*3.1m/2
.ends offset_dac
