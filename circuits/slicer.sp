* slicer: one threshold, sampler and deserializer
.subckt slicer inp inn ck8p ck8n ck4p ck4n clk2 code0 code1 code2 code3 code4 code5 code6 code7
+ d0 d1 d2 d3 d4 d5 d6 d7 ncml nbias vdd vss

* Threshold and preamp
xdac code0 code1 code2 code3 code4 code5 code6 code7 thp thn ncml vdd vss offset_dac
xpreamp inp inn thp thn prep pren ncml vdd vss preamp

* Sampler at 8 GHz
xsampler prep pren ck8p ck8n evenp evenn oddp oddn ncml vdd vss demux12_cml size=1

* CML 1:2 at 4 GHz
* Hold with as much current as the stages read with. At 105 C the off read switch leaks a tenth of a smaller hold source into the holding latch, and the odd slave then loses its bit.
xdemuxeven evenp evenn ck4p ck4n s0p s0n s2p s2n ncml vdd vss demux12_cml size=0.75 holdfins=12
xdemuxodd oddp oddn ck4p ck4n s1p s1n s3p s3n ncml vdd vss demux12_cml size=0.75 holdfins=12

* Conversion to CMOS
xconv0 s0p s0n c0 nbias vdd vss cml2cmos
xconv1 s1p s1n c1 nbias vdd vss cml2cmos
xconv2 s2p s2n c2 nbias vdd vss cml2cmos
xconv3 s3p s3n c3 nbias vdd vss cml2cmos

* CMOS 1:2 at 2 GHz
xcmos0 c0 clk2 d0 d4 vdd vss demux12_cmos
xcmos1 c1 clk2 d1 d5 vdd vss demux12_cmos
xcmos2 c2 clk2 d2 d6 vdd vss demux12_cmos
xcmos3 c3 clk2 d3 d7 vdd vss demux12_cmos
.ends slicer
