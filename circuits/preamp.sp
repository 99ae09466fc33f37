* preamp: threshold subtraction and gain
.subckt preamp inp inn thp thn outp outn ncml vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Local bias for the split tails
* Mirror ncml down to 2 uA a fin at tt. At ss_low_rc a fin at ncml saturates at
* 0.19 V, about what the source under the low side keeps at a 250 mV threshold,
* and a tail at the local density saturates 84 mV lower.
Nunit unitdrain ncml vss vss nmos_slvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)} $ 22 uA at its 0.39 V drain, two fins halve the unit's own mismatch
Npdiode unitdrain unitdrain vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ 2.75 uA a fin keeps the mirror's mismatch near 4%
Npmirror local unitdrain vdd vdd pmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ matches Npdiode, its larger Vds adds 13%
Nlocal local local vss vss nmos_slvt l=20n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)} $ 2 uA a fin, the density of the split tails
Clocal local vss {20f*cscale} $ holds local against the tails' drain swing

* Signal pair
Nsignalp differencen inp signalp vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ 4 uA a fin raises Vgs, which keeps the high side in saturation at a 250 mV threshold
Nsignaln differencep inn signaln vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ matches Nsignalp
Ntailsignalp signalp local vss vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ 65 uA a side
Ntailsignaln signaln local vss vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ matches Ntailsignalp
Rsignal signalp signaln {4.7k*rscale} $ 65 uA x 4.7 kohm = 0.3 V holds the gain up to a 250 mV steer
Csignal signalp signaln {4f*cscale} $ zero near 8.5 GHz; 8 fF held charge through an outer-threshold overdrive

* Threshold pair
* Its drains are crossed against the signal pair, so the stage balances where
* the input equals the threshold whatever the curvature of the pairs.
Nthresholdp differencep thp thresholdp vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ matches the signal pair
Nthresholdn differencen thn thresholdn vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ matches the signal pair
Ntailthresholdp thresholdp local vss vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ matches the signal tails
Ntailthresholdn thresholdn local vss vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ matches the signal tails
Rthreshold thresholdp thresholdn {4.7k*rscale} $ matches Rsignal
Cthreshold thresholdp thresholdn {4f*cscale} $ matches Csignal

* Shared loads
Rdifferencep vdd differencep {1k*rscale} $ 0.15 V drop keeps the high-side device saturated at a 250 mV threshold with the input common mode up to 0.53 V at ss
Rdifferencen vdd differencen {1k*rscale} $ matches Rdifferencep

* Positive feedback on the difference
* Each gain stage of the subtraction and the output carries a cross-coupled pair
* across its loads. Keep each loop gain near 0.4 at tt, so that the cold corners
* stay well below 1 and no corner latches.
Nfeedbackfirstp differencep differencen feedbackfirst vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ 1 uA a fin for a high gm/Id, loop gain 0.41
Nfeedbackfirstn differencen differencep feedbackfirst vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ matches Nfeedbackfirstp
Ntailfeedbackfirst feedbackfirst ncml vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ 32 uA

* Middle stage
Nmiddlep middlen differencep middlecommon vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ 1 uA a fin, gain gm/Id x 0.135 V
Nmiddlen middlep differencen middlecommon vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ matches Nmiddlep
Ntailmiddle middlecommon ncml vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ 60 uA with 4.5 kohm puts the pole at the output stage's gates near 11 GHz at ss
Rmiddlep vdd middlep {4.5k*rscale} $ 30 uA x 4.5 kohm = 0.135 V, which leaves the output stage's tail 0.13 V above its saturation at ss_low_rc
Rmiddlen vdd middlen {4.5k*rscale} $ matches Rmiddlep

* Output stage
Ngainp outn middlep gaincommon vss nmos_slvt l=20n nfin=28 asej={aj(28)} adej={aj(28)} psej={pj(28)} pdej={pj(28)} $ 1.4 uA a fin, fewer fins than gm/Id alone asks for, to lighten the middle nodes
Ngainn outp middlen gaincommon vss nmos_slvt l=20n nfin=28 asej={aj(28)} adej={aj(28)} psej={pj(28)} pdej={pj(28)} $ matches Ngainp
Ntailgain gaincommon ncml vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ 80 uA

* Positive feedback on the output
Nfeedbacksecondp outp outn feedbacksecond vss nmos_slvt l=20n nfin=10 asej={aj(10)} adej={aj(10)} psej={pj(10)} pdej={pj(10)} $ 0.5 uA a fin, loop gain 0.41
Nfeedbacksecondn outn outp feedbacksecond vss nmos_slvt l=20n nfin=10 asej={aj(10)} adej={aj(10)} psej={pj(10)} pdej={pj(10)} $ matches Nfeedbacksecondp
Ntailfeedbacksecond feedbacksecond ncml vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 10 uA

* Output loads
Routp vdd outp {2.67k*rscale} $ 90 uA x 2.67 kohm / 2 puts the common mode at VDD - 0.12 V
Routn vdd outn {2.67k*rscale} $ matches Routp

* Local wiring
Cwunitdrain unitdrain vss {0.15f*cscale*wirescale}
Cwlocal local vss {0.15f*cscale*wirescale}
Cwsignalp signalp vss {0.15f*cscale*wirescale}
Cwsignaln signaln vss {0.15f*cscale*wirescale}
Cwthresholdp thresholdp vss {0.15f*cscale*wirescale}
Cwthresholdn thresholdn vss {0.15f*cscale*wirescale}
Cwdifferencep differencep vss {0.15f*cscale*wirescale}
Cwdifferencen differencen vss {0.15f*cscale*wirescale}
Cwfeedbackfirst feedbackfirst vss {0.15f*cscale*wirescale}
Cwmiddlep middlep vss {0.15f*cscale*wirescale}
Cwmiddlen middlen vss {0.15f*cscale*wirescale}
Cwmiddlecommon middlecommon vss {0.15f*cscale*wirescale}
Cwgaincommon gaincommon vss {0.15f*cscale*wirescale}
Cwfeedbacksecond feedbacksecond vss {0.15f*cscale*wirescale}
Cwoutp outp vss {0.15f*cscale*wirescale}
Cwoutn outn vss {0.15f*cscale*wirescale}
.ends preamp
