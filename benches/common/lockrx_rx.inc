* LOCK'S RX AT MID-SCALE
* Control-language lines of the lockrx decks, after their optran line: the op on code 16, the lock's state and the
* small-signal Rx of a k = 1 slave and of the common-Rx reference against the lock's law.

* MID-SCALE CODE
let code = 16
.include bits.inc
op
let supply = v(vdd)
let lock_gate_v = v(vgl)
let lock_margin_v = lock_gate_v
if supply - lock_gate_v < lock_margin_v
  let lock_margin_v = supply - lock_gate_v
end
let lock_err_pct = 100*((v(xl.xp) - v(xl.xm))/(v(xl.s1) - v(idac)) - 1)
let rlock = v(rrep)/1u
let itest = i(vpt)
let idac_a = i(vpd)
let law_kohm = rlock*(1.0385*itest + idac_a)/(2*itest)/1e3
let ref_kohm = rlock*1.041/1e3
let idd_ua = -1e6*i(vdd)
set opplot = $curplot

* SMALL-SIGNAL RX
* +I_test and -I_test are designed equal to ibt and I_src to 1.0385 ibt, so the law is
* R_lock (1.0385 ibt + I_dac)/(2 ibt). The common reference is held to the design's own law at code 16,
* R_lock (1.0385 + 0.5 (1.767 + 0.32))/2, so that its spread includes the DAC, the mirrors and R_lock.
ac lin 1 100 100
let rx_slave_kohm = mag(v(xs))/1e3
let rx_ref_kohm = mag(v(xr))/1e3
let law_kohm = {$opplot}.law_kohm
let ref_kohm = {$opplot}.ref_kohm
let lock_gate_v = {$opplot}.lock_gate_v
let lock_margin_v = {$opplot}.lock_margin_v
let lock_err_pct = {$opplot}.lock_err_pct
let idd_ua = {$opplot}.idd_ua
let rx_track_err_pct = 100*(rx_slave_kohm/law_kohm - 1)
let rx_common_pct = 100*(rx_ref_kohm/ref_kohm - 1)
echo "lock_gate_v = $&lock_gate_v"
echo "lock_margin_v = $&lock_margin_v"
echo "lock_err_pct = $&lock_err_pct"
echo "law_kohm = $&law_kohm"
echo "rx_slave_kohm = $&rx_slave_kohm"
echo "rx_ref_kohm = $&rx_ref_kohm"
echo "rx_track_err_pct = $&rx_track_err_pct"
echo "rx_common_pct = $&rx_common_pct"
echo "idd_ua = $&idd_ua"
