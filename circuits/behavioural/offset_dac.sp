* offset_dac: behavioural view
.subckt offset_dac code0 code1 code2 code3 code4 code5 code6 code7 outp outn ncml vdd vss

* Weigh the code bits
Bcode code vss V = (v(code0,vss) > v(vdd,vss)/2) + 2*(v(code1,vss) > v(vdd,vss)/2)
+ + 4*(v(code2,vss) > v(vdd,vss)/2) + 8*(v(code3,vss) > v(vdd,vss)/2)
+ + 16*(v(code4,vss) > v(vdd,vss)/2) + 32*(v(code5,vss) > v(vdd,vss)/2)
+ + 64*(v(code6,vss) > v(vdd,vss)/2) + 128*(v(code7,vss) > v(vdd,vss)/2)

* Drive each output down from vdd by its share of the cells' current
* The cells drop 0.489 VDD across one load in all, as the transistor view does at tt,
* which gives a span of 0.977 VDD and a common mode of 0.756 VDD.
Boutp outp vss V = v(vdd,vss)*(1 - 0.4886*(1 - v(code,vss)/255))
Boutn outn vss V = v(vdd,vss)*(1 - 0.4886*v(code,vss)/255)
.ends offset_dac
