* clockpath: 8 GHz buffer, dividers and 4 GHz chain
.subckt clockpath ckinp ckinn ck8p ck8n ck4p ck4n clk2 clk2b ncml nbias vdd vss

* Bias the loads
xloadbias nbias pload vdd vss clock_load_bias

* Receive the 8 GHz clock
xckbuf ckinp ckinn ck8p ck8n nbias pload vdd vss ckbuf_cml

* Divide by 2
xdivider ck8p ck8n ip in qp qn nbias pload vdd vss div2_cml

* Chain from the latch that toggles on the rising edge
* Trim the delay by the pair fins a unit, with the second minimum buffer loading I. The first stage's 27 fins put the 4 GHz edge on the centre of the 1:2 data on the clock bench, where 15 left it 8.2 ps early at tt. Step up to sizes 6 and 17 on small pairs at the end, so that the chain drives cq_replica with edges under 15 ps. The last stage takes 4 fins a unit, because the replica's read pairs, sized for ss_low_rc, left it at 15.3 ps at ss with 14 units of 5.
xminimum0 ip in m0p m0n nbias pload vdd vss cml_buf size=1 pairfins=16
xchain1 m0p m0n t1p t1n nbias pload vdd vss cml_buf size=2 pairfins=27
xchain2 t1p t1n t2p t2n nbias pload vdd vss cml_buf size=6 pairfins=8
xchain3 t2p t2n t3p t3n nbias pload vdd vss cml_buf size=17 pairfins=4
xreplica t3p t3n ck4p ck4n ncml vdd vss cq_replica size=5

* Clock for the CMOS stages
* Read I inverted, so that the converted clock rises when I falls and the CMOS 1:2 samples near the middle of each CML bit.
xminimum1 in ip m1p m1n nbias pload vdd vss cml_buf size=1 pairfins=16
xconvert m1p m1n ck4cmos nbias vdd vss cml2cmos
xdivider2 ck4cmos clk2 clk2b vdd vss div2_cmos
.ends clockpath
