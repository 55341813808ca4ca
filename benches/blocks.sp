venladder blocks: supply current of each block, out and vcm levels, vcm output impedance
* Not a row's bench: `make datasheet` runs it at the three corners through benches/datasheet.toml. The filter is
* the top cell with each block's vdd pin on its own 0 V source, written by benches/split_supply.py before the run.
.include ../build/datasheet/venladder_blocks.spice
.include common/ladder.inc
.include common/nodeset.inc
.param iref_scale=1 vdd=3.3

* SUPPLY, REFERENCE, CODE (as in common/dut.inc)
Vdd vdd 0 dc {vdd}
Iref 0 iref dc {5u*iref_scale}
Riref iref 0 10meg
Ciref iref 0 1p
Rin src in 1k
Vc4 c4s 0 0
Vc3 c3s 0 0
Vc2 c2s 0 0
Vc1 c1s 0 0
Vc0 c0s 0 0
Rc4 c4s code4 1k
Rc3 c3s code3 1k
Rc2 c2s code2 1k
Rc1 c1s code1 1k
Rc0 c0s code0 1k
Xdut vdd 0 in out iref code4 code3 code2 code1 code0 vcm venladder_blocks
Cadc out 0 2.1p

* CORNER REPLICAS (their nodes are in the nodesets)
XRrep rrep 0 0 rhigh w=1u l=66.76u mm_ok=0
Vrrep rrep 0 1
XCrep crep 0 cap_cmim w=66.42u l=66.42u mm_ok=0
Vcrep crep 0 dc 0

Vsrc src 0 dc {0.45*vdd}
Vlad lin 0 dc 0
* 1 A of ac into the vcm pin reads its impedance in ohms
Ivcm 0 vcm dc 0 ac 1

.control
set num_threads=1
.include common/code.inc
op
.include common/lock.inc

* BLOCK CURRENTS
let idd_vcm_ua = 1e6*i(v.xdut.vsup_vcm)
let idd_bias_ua = 1e6*i(v.xdut.vsup_bias)
let idd_lock_ua = 1e6*i(v.xdut.vsup_lock)
let idd_fdnr2_ua = 1e6*i(v.xdut.vsup_fdnr2)
let idd_fdnr4_ua = 1e6*i(v.xdut.vsup_fdnr4)
let idd_outbuf_ua = 1e6*i(v.xdut.vsup_outbuf)
let idd_total_ua = -1e6*i(vdd)
echo "idd_vcm_ua = $&idd_vcm_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_lock_ua = $&idd_lock_ua"
echo "idd_fdnr2_ua = $&idd_fdnr2_ua"
echo "idd_fdnr4_ua = $&idd_fdnr4_ua"
echo "idd_outbuf_ua = $&idd_outbuf_ua"
echo "idd_total_ua = $&idd_total_ua"

* LEVELS
let out_dc_v = v(out)
let filter_dc_v = v(xdut.n5)
let vcm_v = v(vcm)
let vdd_v = v(vdd)
echo "out_dc_v = $&out_dc_v"
echo "filter_dc_v = $&filter_dc_v"
echo "vcm_v = $&vcm_v"
echo "vdd_v = $&vdd_v"

* VCM PIN
ac lin 1 1k 1k
let vcm_zout_kohm = mag(v(vcm))/1e3
echo "vcm_zout_kohm = $&vcm_zout_kohm"
.endc
.end
