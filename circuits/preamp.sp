* preamp: threshold subtraction and gain
.subckt preamp inp inn thp thn outp outn ncml vdd vss
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}

* Signal pair
Nsignalp differencen inp signalp vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ 2 uA a fin, so a side steered off keeps its source above the tail's saturation
Nsignaln differencep inn signaln vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ matches Nsignalp
Ntailsignalp signalp ncml vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ 60 uA a side
Ntailsignaln signaln ncml vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ 60 uA a side
Rsignal signalp signaln {4.7k*rscale} $ 60 uA x 4.7 kohm = 0.28 V holds the gain up to a 250 mV steer
Csignal signalp signaln {4f*cscale} $ zero near 8.5 GHz; 8 fF held charge through an outer-threshold overdrive

* Threshold pair
* Its drains are crossed against the signal pair, so the stage balances where
* the input equals the threshold whatever the curvature of the pairs.
Nthresholdp differencep thp thresholdp vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ matches the signal pair
Nthresholdn differencen thn thresholdn vss nmos_slvt l=20n nfin=30 asej={aj(30)} adej={aj(30)} psej={pj(30)} pdej={pj(30)} $ matches the signal pair
Ntailthresholdp thresholdp ncml vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ matches the signal tails
Ntailthresholdn thresholdn ncml vss vss nmos_slvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)} $ matches the signal tails
Rthreshold thresholdp thresholdn {4.7k*rscale} $ matches Rsignal
Cthreshold thresholdp thresholdn {4f*cscale} $ matches Csignal

* Shared loads
Rdifferencep vdd differencep {1k*rscale} $ 135 uA drop 0.135 V, which leaves the device whose gate sits at 0.625 V in saturation at ss
Rdifferencen vdd differencen {1k*rscale} $ matches Rdifferencep

* Positive feedback on the difference
* Each stage carries a cross-coupled pair across its loads, because headroom
* holds the first stage near a gain of 0.5 and the output levels hold the
* second near gm/Id x 0.12 V. Keep each loop gain near 0.4 at tt so that no
* corner latches.
Nfeedbackfirstp differencep differencen feedbackfirst vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ 1 uA a fin for a high gm/Id, loop gain 0.38
Nfeedbackfirstn differencen differencep feedbackfirst vss nmos_slvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)} $ matches Nfeedbackfirstp
Ntailfeedbackfirst feedbackfirst ncml vss vss nmos_slvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)} $ 30 uA

* Gain stage
Ngainp outn differencep gaincommon vss nmos_slvt l=20n nfin=40 asej={aj(40)} adej={aj(40)} psej={pj(40)} pdej={pj(40)} $ 1 uA a fin, since the gain is gm/Id x 0.12 V
Ngainn outp differencen gaincommon vss nmos_slvt l=20n nfin=40 asej={aj(40)} adej={aj(40)} psej={pj(40)} pdej={pj(40)} $ matches Ngainp
Ntailgain gaincommon ncml vss vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)} $ 80 uA

* Positive feedback on the output
Nfeedbacksecondp outp outn feedbacksecond vss nmos_slvt l=20n nfin=10 asej={aj(10)} adej={aj(10)} psej={pj(10)} pdej={pj(10)} $ 0.5 uA a fin, loop gain 0.39
Nfeedbacksecondn outn outp feedbacksecond vss nmos_slvt l=20n nfin=10 asej={aj(10)} adej={aj(10)} psej={pj(10)} pdej={pj(10)} $ matches Nfeedbacksecondp
Ntailfeedbacksecond feedbacksecond ncml vss vss nmos_slvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)} $ 10 uA

* Output loads
Routp vdd outp {2.67k*rscale} $ 90 uA x 2.67 kohm / 2 puts the common mode at VDD - 0.12 V
Routn vdd outn {2.67k*rscale} $ matches Routp

* Local wiring
Cwsignalp signalp vss {0.15f*cscale*wirescale}
Cwsignaln signaln vss {0.15f*cscale*wirescale}
Cwthresholdp thresholdp vss {0.15f*cscale*wirescale}
Cwthresholdn thresholdn vss {0.15f*cscale*wirescale}
Cwdifferencep differencep vss {0.15f*cscale*wirescale}
Cwdifferencen differencen vss {0.15f*cscale*wirescale}
Cwfeedbackfirst feedbackfirst vss {0.15f*cscale*wirescale}
Cwgaincommon gaincommon vss {0.15f*cscale*wirescale}
Cwfeedbacksecond feedbacksecond vss {0.15f*cscale*wirescale}
Cwoutp outp vss {0.15f*cscale*wirescale}
Cwoutn outn vss {0.15f*cscale*wirescale}
.ends preamp
