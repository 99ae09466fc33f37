* offset_dac: 8-bit threshold DAC
.subckt offset_dac code0 code1 code2 code3 code4 code5 code6 code7 outp outn ncml vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Load resistors
Rloadp vdd outp {1.92k*rscale} $ all cells together drop 0.34 V across one load at tt, which keeps the span above 640 mV at 0.665 V and lifts the common mode toward the CTLE's
Rloadn vdd outn {1.92k*rscale} $ matches Rloadp
Cwire_outp outp vss {0.15f*cscale*wirescale}
Cwire_outn outn vss {0.15f*cscale*wirescale}

* A high code bit steers its current into Rloadn and so raises outp - outn.
* The unit cell is four single fins in series at ncml, which sink 4 LSB and hold
* their current far better against the drain swing than one fin does.

* Bit 0, a quarter of a unit
Ntail0_1 tail0 ncml stack0_1 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ sixteen single fins in series sink one LSB
Ntail0_2 stack0_1 ncml stack0_2 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of sixteen in series
Ntail0_3 stack0_2 ncml stack0_3 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of sixteen in series
Ntail0_4 stack0_3 ncml stack0_4 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of sixteen in series
Ntail0_5 stack0_4 ncml stack0_5 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of sixteen in series
Ntail0_6 stack0_5 ncml stack0_6 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of sixteen in series
Ntail0_7 stack0_6 ncml stack0_7 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of sixteen in series
Ntail0_8 stack0_7 ncml stack0_8 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of sixteen in series
Ntail0_9 stack0_8 ncml stack0_9 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of sixteen in series
Ntail0_10 stack0_9 ncml stack0_10 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of sixteen in series
Ntail0_11 stack0_10 ncml stack0_11 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of sixteen in series
Ntail0_12 stack0_11 ncml stack0_12 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of sixteen in series
Ntail0_13 stack0_12 ncml stack0_13 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of sixteen in series
Ntail0_14 stack0_13 ncml stack0_14 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of sixteen in series
Ntail0_15 stack0_14 ncml stack0_15 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of sixteen in series
Ntail0_16 stack0_15 ncml vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of sixteen in series
Nsteern0 outn code0 tail0 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest switch, its drop is a fraction of the unit's
Nsteerp0 outp inverse0 tail0 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ matches Nsteern0
Npullup0 inverse0 code0 vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter, the switch gates are static
Npulldown0 inverse0 code0 vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter
Cwire_tail0 tail0 vss {0.15f*cscale*wirescale}
Cwire_stack0_1 stack0_1 vss {0.15f*cscale*wirescale}
Cwire_stack0_2 stack0_2 vss {0.15f*cscale*wirescale}
Cwire_stack0_3 stack0_3 vss {0.15f*cscale*wirescale}
Cwire_stack0_4 stack0_4 vss {0.15f*cscale*wirescale}
Cwire_stack0_5 stack0_5 vss {0.15f*cscale*wirescale}
Cwire_stack0_6 stack0_6 vss {0.15f*cscale*wirescale}
Cwire_stack0_7 stack0_7 vss {0.15f*cscale*wirescale}
Cwire_stack0_8 stack0_8 vss {0.15f*cscale*wirescale}
Cwire_stack0_9 stack0_9 vss {0.15f*cscale*wirescale}
Cwire_stack0_10 stack0_10 vss {0.15f*cscale*wirescale}
Cwire_stack0_11 stack0_11 vss {0.15f*cscale*wirescale}
Cwire_stack0_12 stack0_12 vss {0.15f*cscale*wirescale}
Cwire_stack0_13 stack0_13 vss {0.15f*cscale*wirescale}
Cwire_stack0_14 stack0_14 vss {0.15f*cscale*wirescale}
Cwire_stack0_15 stack0_15 vss {0.15f*cscale*wirescale}
Cwire_inverse0 inverse0 vss {0.15f*cscale*wirescale}

* Bit 1, half of a unit
Ntail1_1 tail1 ncml stack1_1 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ eight single fins in series sink two LSB
Ntail1_2 stack1_1 ncml stack1_2 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of eight in series
Ntail1_3 stack1_2 ncml stack1_3 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of eight in series
Ntail1_4 stack1_3 ncml stack1_4 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of eight in series
Ntail1_5 stack1_4 ncml stack1_5 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of eight in series
Ntail1_6 stack1_5 ncml stack1_6 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of eight in series
Ntail1_7 stack1_6 ncml stack1_7 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of eight in series
Ntail1_8 stack1_7 ncml vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of eight in series
Nsteern1 outn code1 tail1 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest switch, its drop is a fraction of the unit's
Nsteerp1 outp inverse1 tail1 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ matches Nsteern1
Npullup1 inverse1 code1 vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter, the switch gates are static
Npulldown1 inverse1 code1 vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter
Cwire_tail1 tail1 vss {0.15f*cscale*wirescale}
Cwire_stack1_1 stack1_1 vss {0.15f*cscale*wirescale}
Cwire_stack1_2 stack1_2 vss {0.15f*cscale*wirescale}
Cwire_stack1_3 stack1_3 vss {0.15f*cscale*wirescale}
Cwire_stack1_4 stack1_4 vss {0.15f*cscale*wirescale}
Cwire_stack1_5 stack1_5 vss {0.15f*cscale*wirescale}
Cwire_stack1_6 stack1_6 vss {0.15f*cscale*wirescale}
Cwire_stack1_7 stack1_7 vss {0.15f*cscale*wirescale}
Cwire_inverse1 inverse1 vss {0.15f*cscale*wirescale}

* Bit 2, 1 unit
Ntail2_1 tail2 ncml stack2_1 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ four single fins in series make the unit of 4 LSB
Ntail2_2 stack2_1 ncml stack2_2 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of four in series
Ntail2_3 stack2_2 ncml stack2_3 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of four in series
Ntail2_4 stack2_3 ncml vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one of four in series
Nsteern2 outn code2 tail2 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ one fin per unit, as in every larger switch
Nsteerp2 outp inverse2 tail2 vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ matches Nsteern2
Npullup2 inverse2 code2 vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter, the switch gates are static
Npulldown2 inverse2 code2 vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter
Cwire_tail2 tail2 vss {0.15f*cscale*wirescale}
Cwire_stack2_1 stack2_1 vss {0.15f*cscale*wirescale}
Cwire_stack2_2 stack2_2 vss {0.15f*cscale*wirescale}
Cwire_stack2_3 stack2_3 vss {0.15f*cscale*wirescale}
Cwire_inverse2 inverse2 vss {0.15f*cscale*wirescale}

* Bit 3, 2 units
Ntail3_1 tail3 ncml stack3_1 vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 2 units side by side in one stack of four
Ntail3_2 stack3_1 ncml stack3_2 vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ one of four in series
Ntail3_3 stack3_2 ncml stack3_3 vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ one of four in series
Ntail3_4 stack3_3 ncml vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ one of four in series
Nsteern3 outn code3 tail3 vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ one fin per unit, so every tail sits at the same drain voltage
Nsteerp3 outp inverse3 tail3 vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ matches Nsteern3
Npullup3 inverse3 code3 vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter, the switch gates are static
Npulldown3 inverse3 code3 vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter
Cwire_tail3 tail3 vss {0.15f*cscale*wirescale}
Cwire_stack3_1 stack3_1 vss {0.15f*cscale*wirescale}
Cwire_stack3_2 stack3_2 vss {0.15f*cscale*wirescale}
Cwire_stack3_3 stack3_3 vss {0.15f*cscale*wirescale}
Cwire_inverse3 inverse3 vss {0.15f*cscale*wirescale}

* Bit 4, 4 units
Ntail4_1 tail4 ncml stack4_1 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ 4 units side by side in one stack of four
Ntail4_2 stack4_1 ncml stack4_2 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ one of four in series
Ntail4_3 stack4_2 ncml stack4_3 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ one of four in series
Ntail4_4 stack4_3 ncml vss vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ one of four in series
Nsteern4 outn code4 tail4 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ one fin per unit, so every tail sits at the same drain voltage
Nsteerp4 outp inverse4 tail4 vss nmos_slvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)} $ matches Nsteern4
Npullup4 inverse4 code4 vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter, the switch gates are static
Npulldown4 inverse4 code4 vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter
Cwire_tail4 tail4 vss {0.15f*cscale*wirescale}
Cwire_stack4_1 stack4_1 vss {0.15f*cscale*wirescale}
Cwire_stack4_2 stack4_2 vss {0.15f*cscale*wirescale}
Cwire_stack4_3 stack4_3 vss {0.15f*cscale*wirescale}
Cwire_inverse4 inverse4 vss {0.15f*cscale*wirescale}

* Bit 5, 8 units
Ntail5_1 tail5 ncml stack5_1 vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ 8 units side by side in one stack of four
Ntail5_2 stack5_1 ncml stack5_2 vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ one of four in series
Ntail5_3 stack5_2 ncml stack5_3 vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ one of four in series
Ntail5_4 stack5_3 ncml vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ one of four in series
Nsteern5 outn code5 tail5 vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ one fin per unit, so every tail sits at the same drain voltage
Nsteerp5 outp inverse5 tail5 vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ matches Nsteern5
Npullup5 inverse5 code5 vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter, the switch gates are static
Npulldown5 inverse5 code5 vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter
Cwire_tail5 tail5 vss {0.15f*cscale*wirescale}
Cwire_stack5_1 stack5_1 vss {0.15f*cscale*wirescale}
Cwire_stack5_2 stack5_2 vss {0.15f*cscale*wirescale}
Cwire_stack5_3 stack5_3 vss {0.15f*cscale*wirescale}
Cwire_inverse5 inverse5 vss {0.15f*cscale*wirescale}

* Bit 6, 16 units
Ntail6_1 tail6 ncml stack6_1 vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ 16 units side by side in one stack of four
Ntail6_2 stack6_1 ncml stack6_2 vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ one of four in series
Ntail6_3 stack6_2 ncml stack6_3 vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ one of four in series
Ntail6_4 stack6_3 ncml vss vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ one of four in series
Nsteern6 outn code6 tail6 vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ one fin per unit, so every tail sits at the same drain voltage
Nsteerp6 outp inverse6 tail6 vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ matches Nsteern6
Npullup6 inverse6 code6 vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter, the switch gates are static
Npulldown6 inverse6 code6 vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter
Cwire_tail6 tail6 vss {0.15f*cscale*wirescale}
Cwire_stack6_1 stack6_1 vss {0.15f*cscale*wirescale}
Cwire_stack6_2 stack6_2 vss {0.15f*cscale*wirescale}
Cwire_stack6_3 stack6_3 vss {0.15f*cscale*wirescale}
Cwire_inverse6 inverse6 vss {0.15f*cscale*wirescale}

* Bit 7, 32 units
Ntail7_1 tail7 ncml stack7_1 vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ 32 units side by side in one stack of four
Ntail7_2 stack7_1 ncml stack7_2 vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ one of four in series
Ntail7_3 stack7_2 ncml stack7_3 vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ one of four in series
Ntail7_4 stack7_3 ncml vss vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ one of four in series
Nsteern7 outn code7 tail7 vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ one fin per unit, so every tail sits at the same drain voltage
Nsteerp7 outp inverse7 tail7 vss nmos_slvt l=20n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)} $ matches Nsteern7
Npullup7 inverse7 code7 vdd vdd pmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter, the switch gates are static
Npulldown7 inverse7 code7 vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ smallest inverter
Cwire_tail7 tail7 vss {0.15f*cscale*wirescale}
Cwire_stack7_1 stack7_1 vss {0.15f*cscale*wirescale}
Cwire_stack7_2 stack7_2 vss {0.15f*cscale*wirescale}
Cwire_stack7_3 stack7_3 vss {0.15f*cscale*wirescale}
Cwire_inverse7 inverse7 vss {0.15f*cscale*wirescale}

.ends offset_dac
