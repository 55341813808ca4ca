venladder supply: idle current into vdd at the end of a start-up transient
.include common/dut.inc
.include common/ladder.inc
.include common/nodeset.inc
.param vdd_start=0
Vsrc src 0 dc {0.45*vdd} pwl(0 0 10u {0.45*vdd})
Vlad lin 0 dc 0 ac 1

.control
set num_threads=1
.include common/code.inc
op
.include common/lock.inc

* RAMP FROM ZERO, THEN IDLE
* As in the startup bench: the sources start from DC values of zero, since uic fails beside the nodesets.
alter vdd dc = 0
alter iref dc = 0
alter vsrc dc = 0
option trtol=1
save i(vdd) out xdut.vgl xdut.xlock.xp xdut.xlock.xm xdut.xlock.s1 xdut.idac
tran 5u 15m 0 10u
meas tran idd_avg avg i(vdd) from=14m to=15m
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"

* LOCK AT THE END OF THE RECORD
let last = length(time) - 1
let lock_err_pct = 100*((v(xdut.xlock.xp)[last] - v(xdut.xlock.xm)[last])/(v(xdut.xlock.s1)[last] - v(xdut.idac)[last]) - 1)
echo "lock_err_pct = $&lock_err_pct"
if abs(lock_err_pct) > 1
  echo "Error: the Rx lock is off its balance after start-up"
end
.endc
.end
