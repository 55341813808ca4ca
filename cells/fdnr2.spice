* FDNR2: the grounded lossy FDNR of the ladder's first shunt arm, Z(s) = Req + 1/(s^2 D)
* Port a to ground. Cell 1 (Y at cell 2's W) gives Req = Rx1; cell 2 (Y at vcm) with C1 and C2 gives
* D = C1 C2 (Rx2 + Rw1). ib1, ib2, ibw1, ibw2 are the tracking-line currents from the bias cell.
.subckt fdnr2 a vcm ib1 ib2 ibw1 ibw2 vdd vss

* CONVEYORS
* k = 2.68 brings Rx1 to this arm's Req; the Z1 mirror at full length (40 um) sets the port offset
xcell1 y1 a z1 w1 ib1 ibw1 vdd vss cccfa k=2.68 kw=2.25 lz=40
* Z2 mirror for 1.5 % D sigma, shorter for less lag
xcell2 vcm w1 z2 y1 ib2 ibw2 vdd vss cccfa k=1.8 kw=0.5 lz=16

* INTEGRATING CAPACITORS WITH LEAD RESISTORS
* C1 and C2 carry the measured gain product, so D sits on its design value at
* tt. Rc puts the residual lag near -12 and -11 ns at ss, 3.0 V, -40 and 85 C.
xrc1 z1 t1 vss rhigh w=2u l=10.1u b=0
xc1 t1 vss cap_cmim w=191.95u l=191.95u
xrc2 z2 t2 vss rhigh w=2u l=10.1u b=0
xc2 t2 vss cap_cmim w=191.95u l=191.95u

* WIRE LOADS
* Estimated, as fdnr2 is not drawn (the drawn fdnr4's extraction reads 19 to 97 fF on these nets).
xwa a vss cparasitic c=40f
xwy1 y1 vss cparasitic c=15f
xwz1 z1 vss cparasitic c=25f
xww1 w1 vss cparasitic c=20f
xwz2 z2 vss cparasitic c=25f
.ends fdnr2
