* The same top cell without its load bleeder
.subckt venladder vdd vss in out iref code4 code3 code2 code1 code0 vcm
XCs1 ns in cap_cmim w=66.42u l=66.42u
XRbs1 in ns vss rhigh w=0.5u l=617.55u
XR1a ns na vss rhigh w=1u l=66.76u
XR3a na nb vss rhigh w=1u l=84.18u
XR5a nb n5 vss rhigh w=1u l=58.03u
XCL1 n5 vss cap_cmim w=66.42u l=66.42u
.ends venladder
