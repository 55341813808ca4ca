venladder startup: 10 us supply ramp from zero, out settling to 5 mV
.include common/dut.inc
.include common/ladder.inc
.include common/nodeset.inc
.param vdd_start=0
Vsrc src 0 dc {0.45*vdd} pwl(0 0 10u {0.45*vdd})
Vlad lin 0 dc 0 ac 1

.control
set num_threads=1
.include common/code.inc

* OPERATING POINT FOR REFERENCE
op
.include common/lock.inc
let out_op_v = v(out)
echo "out_op_v = $&out_op_v"
ac lin 1 100k 100k
.include common/scale.inc

* RAMP FROM ZERO
* The sources start from their DC values, set to zero here, rather than from uic: with the nodesets in the deck,
* ngspice's uic start fails on its first timepoint. Every capacitor starts empty either way.
* The lock's fold recovers sharply once its currents arrive; the default truncation-error tolerance then
* shrinks the step to nothing at ss, -40 C, so it is relaxed for this record.
alter vdd dc = 0
alter iref dc = 0
alter vsrc dc = 0
option trtol=1
save out vdd xdut.vgl xdut.xlock.xp xdut.xlock.xm xdut.xlock.s1 xdut.idac
tran 5u 15m 0 10u
wrdata startup.dat v(out)

* STATE AT THE END OF THE RECORD
let last = length(time) - 1
let lock_gate_v = v(xdut.vgl)[last]
let supply = v(vdd)[last]
echo "lock_gate_v = $&lock_gate_v"
if lock_gate_v < 0.2
  echo "Error: the Rx lock amplifier is railed low"
end
if lock_gate_v > supply - 0.2
  echo "Error: the Rx lock amplifier is railed high"
end
let lock_err_pct = 100*((v(xdut.xlock.xp)[last] - v(xdut.xlock.xm)[last])/(v(xdut.xlock.s1)[last] - v(xdut.idac)[last]) - 1)
echo "lock_err_pct = $&lock_err_pct"
if abs(lock_err_pct) > 1
  echo "Error: the Rx lock is off its balance after start-up"
end
* A start-up that ends on another state of the filter leaves out away from the operating point's level.
let out_dc_err_mv = 1000*(v(out)[last] - op1.out_op_v)
echo "out_dc_err_mv = $&out_dc_err_mv"
if abs(out_dc_err_mv) > 5
  echo "Error: out ends away from the operating point's level"
end
.endc
.end
