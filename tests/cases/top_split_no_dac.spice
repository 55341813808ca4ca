.subckt top vdd vss in out vcm
XR1 in na vss rhigh w=1u l=66.76u
Xf2 na vcm ib1 ib2 ibw1 ibw2 vdd vss fdnr2
Xf4 na vcm ib1 ib2 ibw1 ibw2 vdd vss fdnr4
Xbuf na out ib_out vdd vss outbuf
Xvcm vcm ib_vcm vdd vss vcm
Xbias iref vgl ibma ibmb ib1 ib2 ibw1 ibw2 ib1 ib2 ibw1 ibw2 ib_vcm ib_out ibea ibt ibdac
+ vdd vss bias
Xlock vcm idac ibea ibt ibma ibmb vgl vdd vss rxlock
.ends top
