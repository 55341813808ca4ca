venladder drift: passband edge against the corner-scaled ladder at -40 and at 85 C on one trim code, no mismatch
.include common/dut.inc
.include common/ladder.inc
.include common/nodeset.inc
Vsrc src 0 dc {0.45*vdd} ac 1
Vlad lin 0 dc 0 ac 1

.control
set num_threads=1

* COLD
option temp=-40
.include common/code.inc
op
.include common/lock.inc
ac lin 1 100k 100k
.include common/scale.inc
ac dec 100 1 200k
wrdata ac_cold.dat v(out) v(lout)

* HOT
* The corner scaling reads the plots op1 and ac1, so the cold plots are removed first and the names restart.
destroy all
option temp=85
.include common/code.inc
op
.include common/lock.inc
ac lin 1 100k 100k
.include common/scale.inc
ac dec 100 1 200k
wrdata ac_hot.dat v(out) v(lout)
.endc
.end
