venladder ac: response against the corner-scaled ladder on the committed trim code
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
* Port offsets against the bleeder path's DC division, (Rbs + R1) / Rtot and (Rbs + R1 + R3) / Rtot
let na_offset_mv = 1000*(v(xdut.na) - v(in) - 0.48017*(v(vcm) - v(in)))
let nb_offset_mv = 1000*(v(xdut.nb) - v(in) - 0.49191*(v(vcm) - v(in)))
echo "na_offset_mv = $&na_offset_mv"
echo "nb_offset_mv = $&nb_offset_mv"
ac lin 1 100k 100k
.include common/scale.inc
ac dec 100 1 200k
wrdata ac.dat v(out) v(lout)
.endc
.end
