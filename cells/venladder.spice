.subckt venladder vdd vss in out iref code4 code3 code2 code1 code0 vcm

* SOURCE TERMINATION
* Cs = 39.79 pF as 6 x 6.628 pF, bottom plate on the input side
XCs1 ns in cap_cmim w=66.42u l=66.42u
XCs2 ns in cap_cmim w=66.42u l=66.42u
XCs3 ns in cap_cmim w=66.42u l=66.42u
XCs4 ns in cap_cmim w=66.42u l=66.42u
XCs5 ns in cap_cmim w=66.42u l=66.42u
XCs6 ns in cap_cmim w=66.42u l=66.42u
* Rbs = 20.0 MOhm, narrow rhigh keeps its end capacitance near 1 pF
XRbs1 in rbs1 vss rhigh w=0.5u l=617.55u
XRbs2 rbs1 rbs2 vss rhigh w=0.5u l=617.55u
XRbs3 rbs2 rbs3 vss rhigh w=0.5u l=617.55u
XRbs4 rbs3 rbs4 vss rhigh w=0.5u l=617.55u
XRbs5 rbs4 rbs5 vss rhigh w=0.5u l=617.55u
XRbs6 rbs5 rbs6 vss rhigh w=0.5u l=617.55u
XRbs7 rbs6 rbs7 vss rhigh w=0.5u l=617.55u
XRbs8 rbs7 rbs8 vss rhigh w=0.5u l=617.55u
XRbs9 rbs8 rbs9 vss rhigh w=0.5u l=617.55u
XRbs10 rbs9 ns vss rhigh w=0.5u l=617.55u

* SERIES RESISTORS
* R1 = 395.4 kOhm = 1.977 r
XR1a ns r1a vss rhigh w=1u l=66.76u
XR1b r1a r1b vss rhigh w=1u l=66.76u
XR1c r1b r1c vss rhigh w=1u l=66.76u
XR1d r1c na vss rhigh w=1u l=66.76u
* R3 = 498.4 kOhm = 2.492 r
XR3a na r3a vss rhigh w=1u l=84.18u
XR3b r3a r3b vss rhigh w=1u l=84.18u
XR3c r3b r3c vss rhigh w=1u l=84.18u
XR3d r3c nb vss rhigh w=1u l=84.18u
* R5 = 343.8 kOhm = 1.719 r
XR5a nb r5a vss rhigh w=1u l=58.03u
XR5b r5a r5b vss rhigh w=1u l=58.03u
XR5c r5b r5c vss rhigh w=1u l=58.03u
XR5d r5c n5 vss rhigh w=1u l=58.03u

* SHUNT ARMS
Xf2 na vcm ib1_2 ib2_2 ibw1_2 ibw2_2 vdd vss fdnr2
Xf4 nb vcm ib1_4 ib2_4 ibw1_4 ibw2_4 vdd vss fdnr4

* LOAD TERMINATION
XCL1 n5 vss cap_cmim w=66.42u l=66.42u
XCL2 n5 vss cap_cmim w=66.42u l=66.42u
XCL3 n5 vss cap_cmim w=66.42u l=66.42u
XCL4 n5 vss cap_cmim w=66.42u l=66.42u
XCL5 n5 vss cap_cmim w=66.42u l=66.42u
XCL6 n5 vss cap_cmim w=66.42u l=66.42u
* RbL = Rbs + R1 + R3 + R5 = 21.24 MOhm keeps the DC gain at 0.5
XRbL1 n5 rbl1 vss rhigh w=0.5u l=655.76u
XRbL2 rbl1 rbl2 vss rhigh w=0.5u l=655.76u
XRbL3 rbl2 rbl3 vss rhigh w=0.5u l=655.76u
XRbL4 rbl3 rbl4 vss rhigh w=0.5u l=655.76u
XRbL5 rbl4 rbl5 vss rhigh w=0.5u l=655.76u
XRbL6 rbl5 rbl6 vss rhigh w=0.5u l=655.76u
XRbL7 rbl6 rbl7 vss rhigh w=0.5u l=655.76u
XRbL8 rbl7 rbl8 vss rhigh w=0.5u l=655.76u
XRbL9 rbl8 rbl9 vss rhigh w=0.5u l=655.76u
XRbL10 rbl9 vcm vss rhigh w=0.5u l=655.76u

* OUTPUT
Xbuf n5 out ib_out vdd vss outbuf

* REFERENCES AND BIAS
Xvcm vcm vcm ib_vcm vdd vss vcm
Xbias iref vgl ibma ibmb ib1_2 ib2_2 ibw1_2 ibw2_2 ib1_4 ib2_4 ibw1_4 ibw2_4 ib_vcm ib_out ibea ibt ibdac vdd vss bias
Xdac idac ibdac code4 code3 code2 code1 code0 vdd vss idac5
Xlock vcm idac ibea ibt ibma ibmb vgl vdd vss rxlock

* WIRE LOADS
XCw1 ns vss cparasitic c=40f
XCw2 na vss cparasitic c=40f
XCw3 nb vss cparasitic c=40f
XCw4 n5 vss cparasitic c=40f
XCw5 vcm vss cparasitic c=60f
.ends venladder
