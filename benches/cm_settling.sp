input common-mode settling from power-up
* Supply
Vdd vdd 0 {vdd}

* Transmitter idle at 0 V common mode
Vtxp txsp 0 0
Vtxn txsn 0 0
Rtxp txsp txp 50
Rtxn txsn txn 50
Ctxp txp 0 150f
Ctxn txn 0 150f
* At millisecond scale the channel is its few ohms and the far-end coupling capacitors.
* Its ideal delay line is left out, since it would hold the time step under its delay.
Rchp txp chp 3
Rchn txn chn 3
Ccouplep chp padp 100n
Ccouplen chn padn 100n

* Termination, whose divider alone charges the coupling capacitors
xterm padp padn gatep gaten vdd 0 rx_term

* Hold the pads at 0 V through the operating point, so that the coupling capacitors start empty
.ic v(padp)=0 v(padn)=0
.control
tran 10u 12m
let padcm = (v(padp) + v(padn))/2
let shortfall = padcm - 0.6*v(vdd) + 0.02
meas tran settle_time when shortfall=0 rise=1
meas tran final_cm find padcm at=12m
let settle_ms = settle_time*1e3
print settle_ms
print final_cm
.endc
.end
