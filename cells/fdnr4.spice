* FDNR4: the grounded lossy FDNR of the ladder's second shunt arm, Z(s) = Req + 1/(s^2 D)
* As fdnr2, with cell 1 at k = 0.9603 for this arm's Req. Drawn (layout/fdnr4.tcl): its rows run on the
* extraction, which brings the wire loads, so no estimated loads stand here.
.subckt fdnr4 a vcm ib1 ib2 ibw1 ibw2 vdd vss

* CONVEYORS
* k = 0.9603 brings Rx1 to this arm's Req; the Z1 mirror (32 um) sets the port offset
xcell1 y1 a z1 w1 ib1 ibw1 vdd vss cccfa k=0.9603 kw=2.25 lz=32
* Z2 mirror for 1.5 % D sigma, shorter for less lag
xcell2 vcm w1 z2 y1 ib2 ibw2 vdd vss cccfa k=1.8 kw=0.5 lz=16

* INTEGRATING CAPACITORS WITH LEAD RESISTORS
* C1 and C2 carry the measured gain product, so D sits on its design value at
* tt. Rc is set on the extraction, whose wiring and wells add about 250 ns of
* lag at ss: 10.66 um puts the residual near -47 and +4 ns at ss, 3.0 V, -40
* and 85 C. rhigh's tempco makes Rc C fall faster hot than the lag does, so no
* length brings both ends inside -50 to 0 ns on this layout.
xrc1 z1 t1 vss rhigh w=2u l=10.66u b=0
xc1 t1 vss cap_cmim w=182.32u l=182.32u
xrc2 z2 t2 vss rhigh w=2u l=10.66u b=0
xc2 t2 vss cap_cmim w=182.32u l=182.32u

.ends fdnr4
