venladder stab: phase margin of the Rx lock loop and of the vcm follower, each opened by Middlebrook injection
.include common/lockloop.inc
* Starting guesses for the op, by corner, written by `make nodeset` (benches/nodeset.py)
.include ../build/nodeset/stab.inc

.control
set num_threads=1
.include common/code.inc
op
let lock_gate_v = v(vgla)
let supply = op1.v(vdd)
echo "lock_gate_v = $&lock_gate_v"
if lock_gate_v < 0.2
  echo "Error: the Rx lock amplifier is railed low"
end
if lock_gate_v > supply - 0.2
  echo "Error: the Rx lock amplifier is railed high"
end
let lock_err_pct = 100*((v(xlock.xp) - v(xlock.xm))/(v(xlock.s1) - v(idac)) - 1)
echo "lock_err_pct = $&lock_err_pct"

* LOCK LOOP: voltage injection, then current injection
ac dec 40 1 100meg
let tv = -v(vgla)/v(vglb)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 100meg
let ti = i(vinj)/(1 - i(vinj))
let tlock = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tlock)
let tph = 180/pi*cph(tlock)
meas ac lock_ugf_hz when tdb=0 fall=1
meas ac lock_phase find tph at=lock_ugf_hz
let lock_pm_deg = 180 + lock_phase
let lock_dc_gain_db = tdb[0]
echo "lock_pm_deg = $&lock_pm_deg"
echo "lock_dc_gain_db = $&lock_dc_gain_db"

* VCM LOOP: voltage injection at the cell's sense pin, pin load 10 pF, then none
alter @iinj[acmag] = 0
alter @vfinj[acmag] = 1
ac dec 40 10 1g
let tfol = -v(vcm)/v(vcms)
let fdb = db(tfol)
let fph = 180/pi*cph(tfol)
meas ac vcm_ugf_hz when fdb=0 fall=1
meas ac vcm_phase find fph at=vcm_ugf_hz
let vcm_pm_deg = 180 + vcm_phase
echo "vcm_pm_10p_deg = $&vcm_pm_deg"
alter cvcmpin = 1e-18
ac dec 40 10 1g
let tfol = -v(vcm)/v(vcms)
let fdb = db(tfol)
let fph = 180/pi*cph(tfol)
meas ac vcm_ugf_hz when fdb=0 fall=1
meas ac vcm_phase find fph at=vcm_ugf_hz
let vcm_pm_deg = 180 + vcm_phase
echo "vcm_pm_0p_deg = $&vcm_pm_deg"

let pm_min_deg = ac2.lock_pm_deg
if ac3.vcm_pm_deg < pm_min_deg
  let pm_min_deg = ac3.vcm_pm_deg
end
if ac4.vcm_pm_deg < pm_min_deg
  let pm_min_deg = ac4.vcm_pm_deg
end
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
