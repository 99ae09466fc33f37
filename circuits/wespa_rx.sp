* wespa_rx: receiver slice top
.subckt wespa_rx padp padn ckp ckn iref ctle0 ctle1 ctle2
+ thr0_0 thr0_1 thr0_2 thr0_3 thr0_4 thr0_5 thr0_6 thr0_7
+ thr1_0 thr1_1 thr1_2 thr1_3 thr1_4 thr1_5 thr1_6 thr1_7
+ thr2_0 thr2_1 thr2_2 thr2_3 thr2_4 thr2_5 thr2_6 thr2_7
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 clk2g vdd vss

* Bias
xbias iref nbias ncml vdd vss bias_gen

* Front end
xterm padp padn gatep gaten vdd vss rx_term
xctle gatep gaten ctlep ctlen ctle0 ctle1 ctle2 ncml vdd vss ctle

* Clock path
xclock ckp ckn ck8p ck8n ck4p ck4n clk2g clk2b ncml nbias vdd vss clockpath

* Upper, middle and lower slicers
xslicer0 ctlep ctlen ck8p ck8n ck4p ck4n clk2g thr0_0 thr0_1 thr0_2 thr0_3 thr0_4 thr0_5 thr0_6 thr0_7
+ d0 d1 d2 d3 d4 d5 d6 d7 ncml nbias vdd vss slicer
xslicer1 ctlep ctlen ck8p ck8n ck4p ck4n clk2g thr1_0 thr1_1 thr1_2 thr1_3 thr1_4 thr1_5 thr1_6 thr1_7
+ d8 d9 d10 d11 d12 d13 d14 d15 ncml nbias vdd vss slicer
xslicer2 ctlep ctlen ck8p ck8n ck4p ck4n clk2g thr2_0 thr2_1 thr2_2 thr2_3 thr2_4 thr2_5 thr2_6 thr2_7
+ d16 d17 d18 d19 d20 d21 d22 d23 ncml nbias vdd vss slicer

* Long wires from a 40 um by 30 um slice at 0.2 fF/um
Cwctlep ctlep vss {3f*cscale*wirescale}
Cwctlen ctlen vss {3f*cscale*wirescale}
Cwck8p ck8p vss {6f*cscale*wirescale}
Cwck8n ck8n vss {6f*cscale*wirescale}
Cwck4p ck4p vss {6f*cscale*wirescale}
Cwck4n ck4n vss {6f*cscale*wirescale}
Cwclk2g clk2g vss {4f*cscale*wirescale}
.ends wespa_rx
