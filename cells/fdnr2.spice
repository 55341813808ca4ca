.subckt fdnr2 a vcm ib1 ib2 ibw1 ibw2 vdd vss

* CONVEYORS
* Cell 1, Req = Rx1 of this arm
* The Z1 mirror is at the full 40 um because it sets the port offset.
xcell1 y1 a z1 w1 ib1 ibw1 vdd vss cccfa k=2.68 kw=2.25 lz=40
* Cell 2
* The Z2 mirror is sized for 1.5 % D sigma and kept shorter for less lag.
xcell2 vcm w1 z2 y1 ib2 ibw2 vdd vss cccfa k=1.8 kw=0.5 lz=16

* INTEGRATING CAPACITORS WITH LEAD RESISTORS
* D = C1 C2 (Rx2 + Rw1)
* C1 and C2 carry the measured gain product, so D sits on its design value at tt.
* Rc puts the residual lag near -12 and -11 ns at ss, 3.0 V, -40 and 85 C.
* Z1 branch
xrc1 z1 t1 vss rhigh w=2u l=10.1u b=0
xc1 t1 vss cap_cmim w=191.95u l=191.95u
* Z2 branch
xrc2 z2 t2 vss rhigh w=2u l=10.1u b=0
xc2 t2 vss cap_cmim w=191.95u l=191.95u

* WIRE LOADS
* Estimated, since fdnr2 has no layout. The fdnr4 extraction shows 19 to 97 fF on these nets.
xwa a vss cparasitic c=40f
xwy1 y1 vss cparasitic c=15f
xwz1 z1 vss cparasitic c=25f
xww1 w1 vss cparasitic c=20f
xwz2 z2 vss cparasitic c=25f
.ends fdnr2
