venladder startup: 10 us supply ramp from zero, out settling to 5 mV
.include common/dut.inc
.include common/ladder.inc
.param vdd_start=0
Vsrc src 0 dc {0.45*vdd} pwl(0 0 10u {0.45*vdd})
Vlad lin 0 dc 0 ac 1

.control
set num_threads=1
.include common/code.inc
op
ac lin 1 100k 100k
.include common/scale.inc
* The lock's fold recovers sharply once its currents arrive; the default truncation-error tolerance then
* shrinks the step to nothing at ss, -40 C, so it is relaxed for this record.
option trtol=1
save out vdd xdut.vgl xdut.xlock.xp xdut.xlock.xm xdut.xlock.s1 xdut.idac
tran 5u 15m 0 10u uic
wrdata startup.dat v(out)
* lock state at the end of the record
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
.endc
.end
