* LOCK STATE
* Control-language lines, included after an op on the corner's code. A lock amplifier within 0.2 V of a rail
* means that Rx no longer follows rhigh, so the run is voided.
let lock_gate_v = v(xdut.vgl)
let supply = op1.v(vdd)
echo "lock_gate_v = $&lock_gate_v"
if lock_gate_v < 0.2
  echo "Error: the Rx lock amplifier is railed low"
end
if lock_gate_v > supply - 0.2
  echo "Error: the Rx lock amplifier is railed high"
end
* Lock error: the masters' Rx against R_lock (I_src + I_dac) / (2 I_test). Both are voltages over the same
* 2 I_test: the twin X difference, and the drop that (I_src + I_dac) / 2 makes across the lock resistor between the
* amplifier's sources.
let lock_err_pct = 100*((v(xdut.xlock.xp) - v(xdut.xlock.xm))/(v(xdut.xlock.s1) - v(xdut.idac)) - 1)
echo "lock_err_pct = $&lock_err_pct"
* A lock more than 1 % off its balance sits on another balance of the loop (codes 27 to 31 at ff_3v6_85 reach one at
* -29 % from the nodesets' op), so Rx no longer follows the code, and the run is voided too.
if abs(lock_err_pct) > 1
  echo "Error: the Rx lock is off its balance"
end
