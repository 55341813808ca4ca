venladder offset: DC offset of the filter node ahead of the output buffer, one mismatch sample a run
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
save in vcm out xdut.na xdut.nb xdut.n5
tran 10u 2m 0 10u
* DC division of the bleeder path: (Rbs + R1) / Rtot, (Rbs + R1 + R3) / Rtot, one half at n5
let vin = v(in)[length(v(in))-1]
let vref = v(vcm)[length(v(vcm))-1]
let n5_ideal = vin + 0.5*(vref - vin)
let na_ideal = vin + 0.48017*(vref - vin)
let nb_ideal = vin + 0.49191*(vref - vin)
let out_offset_mv = 1000*(v(xdut.n5)[length(v(in))-1] - n5_ideal)
let na_offset_mv = 1000*(v(xdut.na)[length(v(in))-1] - na_ideal)
let nb_offset_mv = 1000*(v(xdut.nb)[length(v(in))-1] - nb_ideal)
let buf_shift_mv = 1000*(v(out)[length(v(in))-1] - v(xdut.n5)[length(v(in))-1])
echo "out_offset_mv = $&out_offset_mv"
echo "na_offset_mv = $&na_offset_mv"
echo "nb_offset_mv = $&nb_offset_mv"
echo "buf_shift_mv = $&buf_shift_mv"
.endc
.end
