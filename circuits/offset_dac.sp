* offset_dac: 8-bit threshold DAC
.subckt offset_dac code0 code1 code2 code3 code4 code5 code6 code7 outp outn ncml vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Load resistors
Rloadp vdd outp {240*rscale} $ all cells together drop 0.34 V across one load at tt, which keeps the span above 640 mV at 0.665 V and lifts the common mode toward the CTLE's
Rloadn vdd outn {240*rscale} $ matches Rloadp
Cwire_outp outp vss {0.15f*cscale*wirescale}
Cwire_outn outn vss {0.15f*cscale*wirescale}

* A high code bit steers its current into Rloadn and so raises outp - outn.
* Every cell is a stack of eight devices at ncml, with 4 x 2^b fins each for bit b,
* so every fin carries the same current and the weights are exact multiples.
* A cell's current mismatch falls as the square root of its fins, and the eight in
* series hold the LSB at 5.6 uA on 32 fins. That keeps the mid-scale carry, where
* bit 7 replaces bits 0 to 6, monotonic under the specified mismatch.

* Bit 0, 1 LSB
Ntail0_1 tail0 ncml stack0_1 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ top of eight in series, four fins a device sink one LSB of 5.6 uA
Ntail0_2 stack0_1 ncml stack0_2 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ one of eight in series
Ntail0_3 stack0_2 ncml stack0_3 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ one of eight in series
Ntail0_4 stack0_3 ncml stack0_4 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ one of eight in series
Ntail0_5 stack0_4 ncml stack0_5 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ one of eight in series
Ntail0_6 stack0_5 ncml stack0_6 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ one of eight in series
Ntail0_7 stack0_6 ncml stack0_7 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ one of eight in series
Ntail0_8 stack0_7 ncml vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ one of eight in series
Nsteern0 outn code0 tail0 vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ two fins per LSB, so every tail sits at the same drain voltage
Nsteerp0 outp inverse0 tail0 vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ matches Nsteern0
Npullup0 inverse0 code0 vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter, its 2-fin switch gate is within a fanout of eight
Npulldown0 inverse0 code0 vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ matches the pull-up
Cwire_tail0 tail0 vss {0.15f*cscale*wirescale}
Cwire_stack0_1 stack0_1 vss {0.15f*cscale*wirescale}
Cwire_stack0_2 stack0_2 vss {0.15f*cscale*wirescale}
Cwire_stack0_3 stack0_3 vss {0.15f*cscale*wirescale}
Cwire_stack0_4 stack0_4 vss {0.15f*cscale*wirescale}
Cwire_stack0_5 stack0_5 vss {0.15f*cscale*wirescale}
Cwire_stack0_6 stack0_6 vss {0.15f*cscale*wirescale}
Cwire_stack0_7 stack0_7 vss {0.15f*cscale*wirescale}
Cwire_inverse0 inverse0 vss {0.15f*cscale*wirescale}

* Bit 1, 2 LSB
Ntail1_1 tail1 ncml stack1_1 vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ top of eight in series, 8 fins a device sink 2 LSB
Ntail1_2 stack1_1 ncml stack1_2 vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ one of eight in series
Ntail1_3 stack1_2 ncml stack1_3 vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ one of eight in series
Ntail1_4 stack1_3 ncml stack1_4 vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ one of eight in series
Ntail1_5 stack1_4 ncml stack1_5 vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ one of eight in series
Ntail1_6 stack1_5 ncml stack1_6 vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ one of eight in series
Ntail1_7 stack1_6 ncml stack1_7 vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ one of eight in series
Ntail1_8 stack1_7 ncml vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ one of eight in series
Nsteern1 outn code1 tail1 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ two fins per LSB, as in every switch
Nsteerp1 outp inverse1 tail1 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ matches Nsteern1
Npullup1 inverse1 code1 vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter, its 4-fin switch gate is within a fanout of eight
Npulldown1 inverse1 code1 vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ matches the pull-up
Cwire_tail1 tail1 vss {0.15f*cscale*wirescale}
Cwire_stack1_1 stack1_1 vss {0.15f*cscale*wirescale}
Cwire_stack1_2 stack1_2 vss {0.15f*cscale*wirescale}
Cwire_stack1_3 stack1_3 vss {0.15f*cscale*wirescale}
Cwire_stack1_4 stack1_4 vss {0.15f*cscale*wirescale}
Cwire_stack1_5 stack1_5 vss {0.15f*cscale*wirescale}
Cwire_stack1_6 stack1_6 vss {0.15f*cscale*wirescale}
Cwire_stack1_7 stack1_7 vss {0.15f*cscale*wirescale}
Cwire_inverse1 inverse1 vss {0.15f*cscale*wirescale}

* Bit 2, 4 LSB
Ntail2_1 tail2 ncml stack2_1 vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ top of eight in series, 16 fins a device sink 4 LSB
Ntail2_2 stack2_1 ncml stack2_2 vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ one of eight in series
Ntail2_3 stack2_2 ncml stack2_3 vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ one of eight in series
Ntail2_4 stack2_3 ncml stack2_4 vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ one of eight in series
Ntail2_5 stack2_4 ncml stack2_5 vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ one of eight in series
Ntail2_6 stack2_5 ncml stack2_6 vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ one of eight in series
Ntail2_7 stack2_6 ncml stack2_7 vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ one of eight in series
Ntail2_8 stack2_7 ncml vss vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ one of eight in series
Nsteern2 outn code2 tail2 vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ two fins per LSB, as in every switch
Nsteerp2 outp inverse2 tail2 vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ matches Nsteern2
Npullup2 inverse2 code2 vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter, its 8-fin switch gate is within a fanout of eight
Npulldown2 inverse2 code2 vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ matches the pull-up
Cwire_tail2 tail2 vss {0.15f*cscale*wirescale}
Cwire_stack2_1 stack2_1 vss {0.15f*cscale*wirescale}
Cwire_stack2_2 stack2_2 vss {0.15f*cscale*wirescale}
Cwire_stack2_3 stack2_3 vss {0.15f*cscale*wirescale}
Cwire_stack2_4 stack2_4 vss {0.15f*cscale*wirescale}
Cwire_stack2_5 stack2_5 vss {0.15f*cscale*wirescale}
Cwire_stack2_6 stack2_6 vss {0.15f*cscale*wirescale}
Cwire_stack2_7 stack2_7 vss {0.15f*cscale*wirescale}
Cwire_inverse2 inverse2 vss {0.15f*cscale*wirescale}

* Bit 3, 8 LSB
Ntail3_1 tail3 ncml stack3_1 vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ top of eight in series, 32 fins a device sink 8 LSB
Ntail3_2 stack3_1 ncml stack3_2 vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ one of eight in series
Ntail3_3 stack3_2 ncml stack3_3 vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ one of eight in series
Ntail3_4 stack3_3 ncml stack3_4 vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ one of eight in series
Ntail3_5 stack3_4 ncml stack3_5 vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ one of eight in series
Ntail3_6 stack3_5 ncml stack3_6 vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ one of eight in series
Ntail3_7 stack3_6 ncml stack3_7 vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ one of eight in series
Ntail3_8 stack3_7 ncml vss vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ one of eight in series
Nsteern3 outn code3 tail3 vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ two fins per LSB, as in every switch
Nsteerp3 outp inverse3 tail3 vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ matches Nsteern3
Npullup3 inverse3 code3 vdd vdd pmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ one fin per eight of the 16-fin switch gate it drives
Npulldown3 inverse3 code3 vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ matches the pull-up
Cwire_tail3 tail3 vss {0.15f*cscale*wirescale}
Cwire_stack3_1 stack3_1 vss {0.15f*cscale*wirescale}
Cwire_stack3_2 stack3_2 vss {0.15f*cscale*wirescale}
Cwire_stack3_3 stack3_3 vss {0.15f*cscale*wirescale}
Cwire_stack3_4 stack3_4 vss {0.15f*cscale*wirescale}
Cwire_stack3_5 stack3_5 vss {0.15f*cscale*wirescale}
Cwire_stack3_6 stack3_6 vss {0.15f*cscale*wirescale}
Cwire_stack3_7 stack3_7 vss {0.15f*cscale*wirescale}
Cwire_inverse3 inverse3 vss {0.15f*cscale*wirescale}

* Bit 4, 16 LSB
Ntail4_1 tail4 ncml stack4_1 vss nmos_slvt l=20n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)} $ top of eight in series, 64 fins a device sink 16 LSB
Ntail4_2 stack4_1 ncml stack4_2 vss nmos_slvt l=20n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)} $ one of eight in series
Ntail4_3 stack4_2 ncml stack4_3 vss nmos_slvt l=20n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)} $ one of eight in series
Ntail4_4 stack4_3 ncml stack4_4 vss nmos_slvt l=20n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)} $ one of eight in series
Ntail4_5 stack4_4 ncml stack4_5 vss nmos_slvt l=20n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)} $ one of eight in series
Ntail4_6 stack4_5 ncml stack4_6 vss nmos_slvt l=20n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)} $ one of eight in series
Ntail4_7 stack4_6 ncml stack4_7 vss nmos_slvt l=20n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)} $ one of eight in series
Ntail4_8 stack4_7 ncml vss vss nmos_slvt l=20n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)} $ one of eight in series
Nsteern4 outn code4 tail4 vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ two fins per LSB, as in every switch
Nsteerp4 outp inverse4 tail4 vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ matches Nsteern4
Npullup4 inverse4 code4 vdd vdd pmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ one fin per eight of the 32-fin switch gate it drives
Npulldown4 inverse4 code4 vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ matches the pull-up
Cwire_tail4 tail4 vss {0.15f*cscale*wirescale}
Cwire_stack4_1 stack4_1 vss {0.15f*cscale*wirescale}
Cwire_stack4_2 stack4_2 vss {0.15f*cscale*wirescale}
Cwire_stack4_3 stack4_3 vss {0.15f*cscale*wirescale}
Cwire_stack4_4 stack4_4 vss {0.15f*cscale*wirescale}
Cwire_stack4_5 stack4_5 vss {0.15f*cscale*wirescale}
Cwire_stack4_6 stack4_6 vss {0.15f*cscale*wirescale}
Cwire_stack4_7 stack4_7 vss {0.15f*cscale*wirescale}
Cwire_inverse4 inverse4 vss {0.15f*cscale*wirescale}

* Bit 5, 32 LSB
Ntail5_1 tail5 ncml stack5_1 vss nmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)} $ top of eight in series, 128 fins a device sink 32 LSB
Ntail5_2 stack5_1 ncml stack5_2 vss nmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)} $ one of eight in series
Ntail5_3 stack5_2 ncml stack5_3 vss nmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)} $ one of eight in series
Ntail5_4 stack5_3 ncml stack5_4 vss nmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)} $ one of eight in series
Ntail5_5 stack5_4 ncml stack5_5 vss nmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)} $ one of eight in series
Ntail5_6 stack5_5 ncml stack5_6 vss nmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)} $ one of eight in series
Ntail5_7 stack5_6 ncml stack5_7 vss nmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)} $ one of eight in series
Ntail5_8 stack5_7 ncml vss vss nmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)} $ one of eight in series
Nsteern5 outn code5 tail5 vss nmos_slvt l=20n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)} $ two fins per LSB, as in every switch
Nsteerp5 outp inverse5 tail5 vss nmos_slvt l=20n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)} $ matches Nsteern5
Npullup5 inverse5 code5 vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ one fin per eight of the 64-fin switch gate it drives
Npulldown5 inverse5 code5 vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ matches the pull-up
Cwire_tail5 tail5 vss {0.15f*cscale*wirescale}
Cwire_stack5_1 stack5_1 vss {0.15f*cscale*wirescale}
Cwire_stack5_2 stack5_2 vss {0.15f*cscale*wirescale}
Cwire_stack5_3 stack5_3 vss {0.15f*cscale*wirescale}
Cwire_stack5_4 stack5_4 vss {0.15f*cscale*wirescale}
Cwire_stack5_5 stack5_5 vss {0.15f*cscale*wirescale}
Cwire_stack5_6 stack5_6 vss {0.15f*cscale*wirescale}
Cwire_stack5_7 stack5_7 vss {0.15f*cscale*wirescale}
Cwire_inverse5 inverse5 vss {0.15f*cscale*wirescale}

* Bit 6, 64 LSB
Ntail6_1 tail6 ncml stack6_1 vss nmos_slvt l=20n nfin=256 asej={aj(256)} adej={aj(256)} psej={pj(256)} pdej={pj(256)} $ top of eight in series, 256 fins a device sink 64 LSB
Ntail6_2 stack6_1 ncml stack6_2 vss nmos_slvt l=20n nfin=256 asej={aj(256)} adej={aj(256)} psej={pj(256)} pdej={pj(256)} $ one of eight in series
Ntail6_3 stack6_2 ncml stack6_3 vss nmos_slvt l=20n nfin=256 asej={aj(256)} adej={aj(256)} psej={pj(256)} pdej={pj(256)} $ one of eight in series
Ntail6_4 stack6_3 ncml stack6_4 vss nmos_slvt l=20n nfin=256 asej={aj(256)} adej={aj(256)} psej={pj(256)} pdej={pj(256)} $ one of eight in series
Ntail6_5 stack6_4 ncml stack6_5 vss nmos_slvt l=20n nfin=256 asej={aj(256)} adej={aj(256)} psej={pj(256)} pdej={pj(256)} $ one of eight in series
Ntail6_6 stack6_5 ncml stack6_6 vss nmos_slvt l=20n nfin=256 asej={aj(256)} adej={aj(256)} psej={pj(256)} pdej={pj(256)} $ one of eight in series
Ntail6_7 stack6_6 ncml stack6_7 vss nmos_slvt l=20n nfin=256 asej={aj(256)} adej={aj(256)} psej={pj(256)} pdej={pj(256)} $ one of eight in series
Ntail6_8 stack6_7 ncml vss vss nmos_slvt l=20n nfin=256 asej={aj(256)} adej={aj(256)} psej={pj(256)} pdej={pj(256)} $ one of eight in series
Nsteern6 outn code6 tail6 vss nmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)} $ two fins per LSB, as in every switch
Nsteerp6 outp inverse6 tail6 vss nmos_slvt l=20n nfin=128 asej={aj(128)} adej={aj(128)} psej={pj(128)} pdej={pj(128)} $ matches Nsteern6
Npullup6 inverse6 code6 vdd vdd pmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ one fin per eight of the 128-fin switch gate it drives
Npulldown6 inverse6 code6 vss vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ matches the pull-up
Cwire_tail6 tail6 vss {0.15f*cscale*wirescale}
Cwire_stack6_1 stack6_1 vss {0.15f*cscale*wirescale}
Cwire_stack6_2 stack6_2 vss {0.15f*cscale*wirescale}
Cwire_stack6_3 stack6_3 vss {0.15f*cscale*wirescale}
Cwire_stack6_4 stack6_4 vss {0.15f*cscale*wirescale}
Cwire_stack6_5 stack6_5 vss {0.15f*cscale*wirescale}
Cwire_stack6_6 stack6_6 vss {0.15f*cscale*wirescale}
Cwire_stack6_7 stack6_7 vss {0.15f*cscale*wirescale}
Cwire_inverse6 inverse6 vss {0.15f*cscale*wirescale}

* Bit 7, 128 LSB
Ntail7_1 tail7 ncml stack7_1 vss nmos_slvt l=20n nfin=512 asej={aj(512)} adej={aj(512)} psej={pj(512)} pdej={pj(512)} $ top of eight in series, 512 fins a device sink 128 LSB
Ntail7_2 stack7_1 ncml stack7_2 vss nmos_slvt l=20n nfin=512 asej={aj(512)} adej={aj(512)} psej={pj(512)} pdej={pj(512)} $ one of eight in series
Ntail7_3 stack7_2 ncml stack7_3 vss nmos_slvt l=20n nfin=512 asej={aj(512)} adej={aj(512)} psej={pj(512)} pdej={pj(512)} $ one of eight in series
Ntail7_4 stack7_3 ncml stack7_4 vss nmos_slvt l=20n nfin=512 asej={aj(512)} adej={aj(512)} psej={pj(512)} pdej={pj(512)} $ one of eight in series
Ntail7_5 stack7_4 ncml stack7_5 vss nmos_slvt l=20n nfin=512 asej={aj(512)} adej={aj(512)} psej={pj(512)} pdej={pj(512)} $ one of eight in series
Ntail7_6 stack7_5 ncml stack7_6 vss nmos_slvt l=20n nfin=512 asej={aj(512)} adej={aj(512)} psej={pj(512)} pdej={pj(512)} $ one of eight in series
Ntail7_7 stack7_6 ncml stack7_7 vss nmos_slvt l=20n nfin=512 asej={aj(512)} adej={aj(512)} psej={pj(512)} pdej={pj(512)} $ one of eight in series
Ntail7_8 stack7_7 ncml vss vss nmos_slvt l=20n nfin=512 asej={aj(512)} adej={aj(512)} psej={pj(512)} pdej={pj(512)} $ one of eight in series
Nsteern7 outn code7 tail7 vss nmos_slvt l=20n nfin=256 asej={aj(256)} adej={aj(256)} psej={pj(256)} pdej={pj(256)} $ two fins per LSB, as in every switch
Nsteerp7 outp inverse7 tail7 vss nmos_slvt l=20n nfin=256 asej={aj(256)} adej={aj(256)} psej={pj(256)} pdej={pj(256)} $ matches Nsteern7
Npullup7 inverse7 code7 vdd vdd pmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ one fin per eight of the 256-fin switch gate it drives
Npulldown7 inverse7 code7 vss vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ matches the pull-up
Cwire_tail7 tail7 vss {0.15f*cscale*wirescale}
Cwire_stack7_1 stack7_1 vss {0.15f*cscale*wirescale}
Cwire_stack7_2 stack7_2 vss {0.15f*cscale*wirescale}
Cwire_stack7_3 stack7_3 vss {0.15f*cscale*wirescale}
Cwire_stack7_4 stack7_4 vss {0.15f*cscale*wirescale}
Cwire_stack7_5 stack7_5 vss {0.15f*cscale*wirescale}
Cwire_stack7_6 stack7_6 vss {0.15f*cscale*wirescale}
Cwire_stack7_7 stack7_7 vss {0.15f*cscale*wirescale}
Cwire_inverse7 inverse7 vss {0.15f*cscale*wirescale}

.ends offset_dac
