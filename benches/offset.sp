venladder offset: DC offset at the pin out, buffer included, one mismatch sample a run
.include common/dut.inc
.include common/ladder.inc
.include common/nodeset.inc
Vsrc src 0 dc {0.45*vdd} ac 1
Vlad lin 0 dc 0 ac 1

* NOMINAL OUTPUT LEVEL
* A mismatch-free buffer on the bleeder path's ideal DC level, half-way from in to the nominal vcm, on its
* nominal bias current. out against its output is the offset of the filter and buffer together.
Bn5ref n5ref 0 v = 0.5*(v(in) + 0.45*{vdd})
Iibref vdd ibref dc {4u*iref_scale}
Xbufref n5ref outref ibref vdd 0 outbuf mm=0
Cadcref outref 0 2.1p

.control
set num_threads=1
.include common/code.inc
* The offsets are read at the operating point itself: the inputs are DC, so a transient after it adds nothing
* but time (a 2 ms record took about 45 s a sample).
op
.include common/lock.inc

* DC DIVISION OF THE BLEEDER PATH
* (Rbs + R1) / Rtot, (Rbs + R1 + R3) / Rtot, one half at n5
let vin = v(in)
let vref = v(vcm)
let n5_ideal = vin + 0.5*(vref - vin)
let na_ideal = vin + 0.48017*(vref - vin)
let nb_ideal = vin + 0.49191*(vref - vin)
let out_offset_mv = 1000*(v(out) - v(outref))
let n5_offset_mv = 1000*(v(xdut.n5) - n5_ideal)
let na_offset_mv = 1000*(v(xdut.na) - na_ideal)
let nb_offset_mv = 1000*(v(xdut.nb) - nb_ideal)
let buf_shift_mv = 1000*(v(out) - v(xdut.n5))
echo "out_offset_mv = $&out_offset_mv"
echo "n5_offset_mv = $&n5_offset_mv"
echo "na_offset_mv = $&na_offset_mv"
echo "nb_offset_mv = $&nb_offset_mv"
echo "buf_shift_mv = $&buf_shift_mv"
.endc
.end
