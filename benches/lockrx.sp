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

.include common/lockrx_rx.inc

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
