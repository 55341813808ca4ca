* LOCK-LOOP TOP
* The blocks of cells/venladder.spice with the lock's gate opened for injection (Vinj, Iinj) and the vcm cell's
* loop opened at its sense pin (Vfinj); held by benches/stab.sp, whose nodesets
* benches/nodeset.py --lock-loop takes from the whole filter's op.
.include ../../cells/cccfa.spice
.include ../../cells/fdnr2.spice
.include ../../cells/fdnr4.spice
.include ../../cells/rxlock.spice
.include ../../cells/idac5.spice
.include ../../cells/bias.spice
.include ../../cells/vcm.spice
.include ../../cells/outbuf.spice
.param iref_scale=1 vdd=3.3

* SUPPLY, REFERENCE, CODE
Vdd vdd 0 {vdd}
Iref 0 iref {5u*iref_scale}
Riref iref 0 10meg
Ciref iref 0 1p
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

* BIAS AND LOCK AS IN THE TOP CELL, THE LOCK'S GATE LINE OPENED
* Vinj and Iinj inject at the line between the lock amplifier (vgla) and the mirrors it drives (vglb).
* Vfinj sits between vcm and the follower's inverting input, a gate, so a voltage injection alone opens it.
Xvcm vcm vcms ib_vcm vdd 0 vcm
Vfinj vcms vcm dc 0 ac 0
* Pin load that the datasheet allows beyond the IP's own (0 to 10 pF); the stab bench runs both ends
Cvcmpin vcm 0 10p
Xbias iref vglb ibma ibmb ib1_2 ib2_2 ibw1_2 ibw2_2 ib1_4 ib2_4 ibw1_4 ibw2_4 ib_vcm ib_out ibea ibt ibdac vdd 0 bias
Xdac idac ibdac code4 code3 code2 code1 code0 vdd 0 idac5
Xlock vcm idac ibea ibt ibma ibmb vgla vdd 0 rxlock
Vinj vglb vgla dc 0 ac 1
Iinj 0 vglb dc 0 ac 0

* LOADS OF THE BIAS OUTPUTS
* The FDNR ports sit at the port level through the bleeders' 10 MOhm, from a bench source apart from vcm: an arm
* rings near 3 kHz unless the ladder damps it, and through vcm it would enter the vcm loop. vcm carries what it carries in the top cell: the arms' Y2, the masters, RbL to n5 (held by CL) and the
* pin load. The buffer sits at the port level with the ADC capacitor.
Vport vport 0 {0.45*vdd}
Xf2 na vcm ib1_2 ib2_2 ibw1_2 ibw2_2 vdd 0 fdnr2
Xf4 nb vcm ib1_4 ib2_4 ibw1_4 ibw2_4 vdd 0 fdnr4
Rna na vport 10meg
Rnb nb vport 10meg
* Each port's ladder neighbour, a series resistor into a terminating capacitor, damps the arm as in the filter;
* undamped, it rang through the whole 20 ms start of the nodeset transient and held its step short.
Rnad na nad 395k
Cnad nad vport 40p
Rnbd nb nbd 344k
Cnbd nbd vport 40p
RbL vcm vport 21.24meg
Xbuf vport out ib_out vdd 0 outbuf
Cadc out 0 2.1p

* CORNER REPLICAS (for the trim code only)
XRrep rrep 0 0 rhigh w=1u l=66.76u mm_ok=0
Vrrep rrep 0 1
XCrep crep 0 cap_cmim w=66.42u l=66.42u mm_ok=0
Vcrep crep 0 dc 0 ac 1

