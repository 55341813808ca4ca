* A top cell with the passives groups of the filter, two of each kind, for the model bench's reader
.subckt venladder vdd vss in out iref code4 code3 code2 code1 code0 vcm
XCs1 ns in cap_cmim w=66.42u l=66.42u
XCs2 ns in cap_cmim w=66.42u l=66.42u
XRbs1 in rbs1 vss rhigh w=0.5u l=617.55u
XRbs2 rbs1 ns vss rhigh w=0.5u l=617.55u
XR1a ns r1a vss rhigh w=1u l=66.76u
XR1b r1a na vss rhigh w=1u l=66.76u
XR3a na nb vss rhigh w=1u l=84.18u
XR5a nb n5 vss rhigh w=1u l=58.03u
Xf2 na vcm ib1_2 ib2_2 ibw1_2 ibw2_2 vdd vss fdnr2
XCL1 n5 vss cap_cmim w=66.42u l=66.42u
XRbL1 n5 vcm vss rhigh w=0.5u l=655.76u
XCw1 ns vss cparasitic c=40f
XCw4 n5 vss cparasitic c=0.1p
.ends venladder
