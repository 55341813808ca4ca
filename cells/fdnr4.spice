.subckt fdnr4 a vcm ib1 ib2 ibw1 ibw2 vdd vss

* CONVEYORS
* Cell 1, Req = Rx1 of this arm
* The Z1 mirror length sets the port offset.
xcell1 y1 a z1 w1 ib1 ibw1 vdd vss cccfa k=0.9603 kw=2.25 lz=32
* Cell 2
* The Z2 mirror is sized for 1.5 % D sigma and kept shorter for less lag.
xcell2 vcm w1 z2 y1 ib2 ibw2 vdd vss cccfa k=1.8 kw=0.5 lz=16

* INTEGRATING CAPACITORS WITH LEAD RESISTORS
* D = C1 C2 (Rx2 + Rw1)
* C1 and C2 carry the measured gain product, so D sits on its design value at tt.
* Rc is set on the extraction of the banded layout. At 10.0 um the residual lag is -39.5 and -14.6 ns at ss,
* 3.0 V, -40 and 85 C. One um more moves it by about -113 ns cold and -85 ns hot, as rhigh's tempco makes Rc C
* fall faster hot than the lag does.
* Z1 branch
xrc1 z1 t1 vss rhigh w=2u l=10.0u b=0
xc1 t1 vss cap_cmim w=182.32u l=182.32u
* Z2 branch
xrc2 z2 t2 vss rhigh w=2u l=10.0u b=0
xc2 t2 vss cap_cmim w=182.32u l=182.32u

* WIRE LOADS
* None here, since fdnr4 is drawn (layout/fdnr4.tcl) and its rows run on the extraction.
.ends fdnr4
