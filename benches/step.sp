venladder step: 100 mV input step against the corner-scaled ladder's step response
.include common/dut.inc
.include common/ladder.inc
.include common/nodeset.inc
* The step comes 6 ms in: the run starts from the lock's transient operating point, after which the bleeder network
* still settles with a time constant near 1 ms, and that drift would read as step error.
Vsrc src 0 dc {0.45*vdd} pwl(0 {0.45*vdd} 6m {0.45*vdd} 6.001m {0.45*vdd+0.1})
Vlad lin 0 dc 0 pwl(0 0 6m 0 6.001m 0.1)

.control
set num_threads=1
.include common/code.inc
op
.include common/lock.inc
ac lin 1 100k 100k
.include common/scale.inc
save out lout src
tran 2u 8.2m 0 2u
wrdata step.dat v(out) v(lout) v(src)
.endc
.end
