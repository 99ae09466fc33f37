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

* Passive scales of the run
.csparam passive_rscale = {rscale}
.csparam passive_cscale = {cscale}

* Hold the pads at 0 V through the operating point, so that the coupling capacitors start empty
.ic v(padp)=0 v(padn)=0
.control
* Declare the figures
let settle_time = -1
let final_cm = -1
let rscale = passive_rscale
let cscale = passive_cscale

* Charge the coupling capacitors
echo "cm_settling bench: 12 ms from power-up"
tran 10u 12m

* Find when the pads come within 20 mV of 0.6 VDD
let padcm = (v(padp) + v(padn))/2
let shortfall = padcm - 0.6*v(vdd) + 0.02
meas tran settle_time when shortfall=0 rise=1
meas tran final_cm find padcm at=12m

* Print the figures
* A failed measure leaves the settling time out, so the run cannot pass on a stale value.
if (settle_time > 0) & (final_cm > 0)
  let settle_ms = settle_time*1e3
  echo "settle_ms = $&settle_ms"
  echo "final_cm_v = $&final_cm"
  echo "rscale = $&rscale"
  echo "cscale = $&cscale"
else
  echo "cm_settling bench error: the pads did not come within 20 mV of 0.6 VDD in 12 ms"
end
.endc
.end
