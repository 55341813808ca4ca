venladder lockrx: a slave's Rx against the lock's law, the common Rx that the lock hands to every cell, and the lock's balance across the code range
.include ../cells/cccfa.spice
.include ../cells/rxlock.spice
.include ../cells/idac5.spice
.include ../cells/bias.spice
.include common/lockrx.inc

.control
set num_threads=1
let corner_key = @iref[dc]/5u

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

* BALANCE AT THE ENDS OF THE CODE RANGE AND ON THE TRIM CODE
* A lock more than 1 % off its balance sits on another balance of the loop, so the run is voided.
let code = 0
.include common/bits.inc
op
let lock_err_c0_pct = 100*((v(xl.xp) - v(xl.xm))/(v(xl.s1) - v(idac)) - 1)
echo "lock_err_c0_pct = $&lock_err_c0_pct"
if abs(lock_err_c0_pct) > 1
  echo "Error: the Rx lock is off its balance on code 0"
end
let code = 31
.include common/bits.inc
op
let lock_err_c31_pct = 100*((v(xl.xp) - v(xl.xm))/(v(xl.s1) - v(idac)) - 1)
echo "lock_err_c31_pct = $&lock_err_c31_pct"
if abs(lock_err_c31_pct) > 1
  echo "Error: the Rx lock is off its balance on code 31"
end
.include common/code.inc
op
let lock_err_trim_pct = 100*((v(xl.xp) - v(xl.xm))/(v(xl.s1) - v(idac)) - 1)
echo "lock_err_trim_pct = $&lock_err_trim_pct"
if abs(lock_err_trim_pct) > 1
  echo "Error: the Rx lock is off its balance on the trim code"
end

* TEMPERATURE ENDS ON THE SLOW CORNER
* Only where iref_scale is the slow corner's 0.9. The chord factor is the masters' large-signal Rx, their twin
* difference over 2 I_test, against the small-signal Rx of a k = 1 slave fed the masters' own mean IB. Its
* change from -40 to 85 C is taken on codes 0, 16 and 31, and the slave's tracking error on code 16.
if abs(corner_key - 0.9) < 1e-6
  let chord_cold = vector(3)
  let chord_hot = vector(3)
  let track_cold = 0
  let track_hot = 0
  foreach pass -40 85
    option temp=$pass
    let slot = 0
    foreach level 0 16 31
      let code = $level
      .include common/bits.inc
      op
      let rx_large = (v(xl.xp) - v(xl.xm))/(2*i(vpt))
      let law = v(rrep)/1u*(1.0385*i(vpt) + i(vpd))/(2*i(vpt))
      set passplot = $curplot
      ac lin 1 100 100
      let chord = {$passplot}.rx_large/mag(v(xc))
      let track = 100*(mag(v(xs))/{$passplot}.law - 1)
      if $pass < 0
        let chord_cold[slot] = chord
        if $level = 16
          let track_cold = track
        end
      else
        let chord_hot[slot] = chord
        if $level = 16
          let track_hot = track
        end
      end
      let slot = slot + 1
    end
  end
  let chord_change = 100*(chord_hot/chord_cold - 1)
  let chord_drift_c0_pct = chord_change[0]
  let chord_drift_c16_pct = chord_change[1]
  let chord_drift_c31_pct = chord_change[2]
  let chord_drift_pct = chord_change[0]
  if abs(chord_change[1]) > abs(chord_drift_pct)
    let chord_drift_pct = chord_change[1]
  end
  if abs(chord_change[2]) > abs(chord_drift_pct)
    let chord_drift_pct = chord_change[2]
  end
  let rx_track_drift_pct = track_hot - track_cold
  echo "chord_drift_c0_pct = $&chord_drift_c0_pct"
  echo "chord_drift_c16_pct = $&chord_drift_c16_pct"
  echo "chord_drift_c31_pct = $&chord_drift_c31_pct"
  echo "chord_drift_pct = $&chord_drift_pct"
  echo "rx_track_drift_pct = $&rx_track_drift_pct"
end
.endc
.end
