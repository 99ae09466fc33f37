* clockpath: 8 GHz buffer, dividers and 4 GHz chain
.subckt clockpath ckinp ckinn ck8p ck8n ck4p ck4n clk2 clk2b ncml nbias vdd vss

* Receive the 8 GHz clock
xckbuf ckinp ckinn ck8p ck8n ncml vdd vss ckbuf_cml

* Divide by 2
xdivider ck8p ck8n ip in qp qn ncml vdd vss div2_cml

* Chain from the latch that toggles on the rising edge
* End the taper at size 6. The second minimum buffer on I slows I by 1.4 ps, and a last stage of 6 rather than 8 takes that back.
xminimum0 ip in m0p m0n ncml vdd vss cml_buf size=1
xchain1 m0p m0n t1p t1n ncml vdd vss cml_buf size=2
xchain2 t1p t1n t2p t2n ncml vdd vss cml_buf size=4
xchain3 t2p t2n t3p t3n ncml vdd vss cml_buf size=6
xreplica t3p t3n ck4p ck4n ncml vdd vss cq_replica size=5

* Clock for the CMOS stages
* Read I inverted, so that the converted clock rises when I falls and the CMOS 1:2 samples near the middle of each CML bit.
xminimum1 in ip m1p m1n ncml vdd vss cml_buf size=1
xconvert m1p m1n ck4cmos nbias vdd vss cml2cmos
xdivider2 ck4cmos clk2 clk2b vdd vss div2_cmos
.ends clockpath
