venladder lockrx: a slave's Rx against the lock's law, the common Rx that the lock hands to every cell, and the lock's balance across the code range
.include ../cells/cccfa.spice
.include ../cells/rxlock.spice
.include ../cells/idac5.spice
.include ../cells/bias.spice
.include common/lockrx.inc

.control
set num_threads=1
* Where Newton fails, the transient op ramps the sources over 10 us with the start-up record's tolerances: with
* the sources stepped at t = 0 it stopped on 'timestep too small' on code 31 at ss, -40 C. Once a ramped
* transient op has run, later ops in the deck read IB = 0, so the hot pass below runs before the cold one.
option trtol=1
optran 1 1 1 0.2u 1m 10u

* MID-SCALE CODE
let code = 16
.include common/bits.inc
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

* BALANCE FROM A SUPPLY RAMP ON CODES 0 AND 31 AND ON THE TRIM CODE
* Every node starts at zero and the supply, vcm and iref ramp in 10 us. A lock more than 1 % off its balance at
* the end of the record, or still moving, sits on another balance of the loop, so the run is voided.
let vsup = @vdd[dc]
let vmid = 0.45*vsup
let iset = @iref[dc]
alter @vdd[pwl] = [ 0 0 10u $&vsup ]
alter @vcms[pwl] = [ 0 0 10u $&vmid ]
alter @iref[pwl] = [ 0 0 10u $&iset ]
save vgl xl.xp xl.xm xl.s1 idac
foreach level 0 31
  let code = $level
  set name = c$level
  .include common/bits.inc
  tran 0.5u 600u 0 0.2u uic
  let last = length(time) - 1
  let lock_err = 100*((v(xl.xp)[last] - v(xl.xm)[last])/(v(xl.s1)[last] - v(idac)[last]) - 1)
  meas tran gate_early find v(vgl) at=500u
  let drift_mv = 1e3*abs(v(vgl)[last] - gate_early)
  echo "lock_err_{$name}_pct = $&lock_err"
  echo "lock_drift_{$name}_mv = $&drift_mv"
  if abs(lock_err) > 1
    echo "Error: the Rx lock is off its balance after the ramp on code $&code"
  end
  if drift_mv > 5
    echo "Error: the Rx lock is still moving at the end of the ramp on code $&code"
  end
end
.include common/code.inc
set name = trim
tran 0.5u 600u 0 0.2u uic
let last = length(time) - 1
let lock_err = 100*((v(xl.xp)[last] - v(xl.xm)[last])/(v(xl.s1)[last] - v(idac)[last]) - 1)
meas tran gate_early find v(vgl) at=500u
let drift_mv = 1e3*abs(v(vgl)[last] - gate_early)
echo "lock_err_{$name}_pct = $&lock_err"
echo "lock_drift_{$name}_mv = $&drift_mv"
if abs(lock_err) > 1
  echo "Error: the Rx lock is off its balance after the ramp on code $&code"
end
if drift_mv > 5
  echo "Error: the Rx lock is still moving at the end of the ramp on code $&code"
end
.endc
.end
