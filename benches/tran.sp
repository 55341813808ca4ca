venladder tran: 2 kHz, 200 mVpp through the filter and the corner-scaled ladder
.include common/dut.inc
.include common/ladder.inc
.include common/nodeset.inc
Vsrc src 0 dc {0.45*vdd} ac 1 sin({0.45*vdd} 0.1 2k 0 0 0)
Vlad lin 0 dc 0 sin(0 0.1 2k 0 0 0)
Esrc srcac 0 src 0 1
Rsrcac srcac 0 1meg

.control
set num_threads=1
.include common/code.inc
op
.include common/lock.inc
ac lin 1 100k 100k
.include common/scale.inc
save out lout srcac
tran 2u 6m 0 2u
wrdata tran.dat v(out) v(lout) v(srcac)
.endc
.end
