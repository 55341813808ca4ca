venladder supply: current into vdd, idle, from a transient after the operating point
.include common/dut.inc
.include common/ladder.inc
.include common/nodeset.inc
Vsrc src 0 dc {0.45*vdd} ac 1
Vlad lin 0 dc 0 ac 1

.control
set num_threads=1
.include common/code.inc
op
.include common/lock.inc
ac lin 1 100k 100k
.include common/scale.inc
save i(vdd) out
tran 5u 2m 0 10u
meas tran idd_avg avg i(vdd) from=1m to=2m
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
