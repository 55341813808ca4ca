.subckt vcm vcm sense ib vdd vss

* DIVIDER
* Twenty equal rhigh units, eleven above the tap and nine below, put the tap at 0.45 vdd. About 10 MOhm in all
* keeps the divider near 0.3 uA.
XRt1 vdd t1 vss rhigh w=0.5u l=160u
XRt2 t1 t2 vss rhigh w=0.5u l=160u
XRt3 t2 t3 vss rhigh w=0.5u l=160u
XRt4 t3 t4 vss rhigh w=0.5u l=160u
XRt5 t4 t5 vss rhigh w=0.5u l=160u
XRt6 t5 t6 vss rhigh w=0.5u l=160u
XRt7 t6 t7 vss rhigh w=0.5u l=160u
XRt8 t7 t8 vss rhigh w=0.5u l=160u
XRt9 t8 t9 vss rhigh w=0.5u l=160u
XRt10 t9 t10 vss rhigh w=0.5u l=160u
XRt11 t10 tap vss rhigh w=0.5u l=160u
XRb1 tap b1 vss rhigh w=0.5u l=160u
XRb2 b1 b2 vss rhigh w=0.5u l=160u
XRb3 b2 b3 vss rhigh w=0.5u l=160u
XRb4 b3 b4 vss rhigh w=0.5u l=160u
XRb5 b4 b5 vss rhigh w=0.5u l=160u
XRb6 b5 b6 vss rhigh w=0.5u l=160u
XRb7 b6 b7 vss rhigh w=0.5u l=160u
XRb8 b7 b8 vss rhigh w=0.5u l=160u
XRb9 b8 vss vss rhigh w=0.5u l=160u

* FILTER
* 19 pF on the 2.6 MOhm divider source gives tau about 50 us (80 us at ss, -40 C) and 15 uVrms of kT/C.
XCf1 tap vss cap_cmim w=80u l=80u
XCf2 tap vss cap_cmim w=80u l=80u

* FOLLOWER
* The inverting input is the pin sense, tied to vcm at the top cell. The stability benches open the loop there.
Xfollower tap sense vcm ib vdd vss vcm_follower
.ends

.subckt vcm_follower inp inn out ib vdd vss

* BIAS
XMd ib ib vss vss sg13_hv_nmos w=4u l=4u   ; 1 uA diode
XMt tail ib vss vss sg13_hv_nmos w=28u l=4u ng=7   ; tail x7 for Zout at ss, 85 C

* INPUT PAIR
XM1 d1 inp tail vss sg13_hv_nmos w=80u l=2u ng=8   ; weak inversion, Zout about 1/gm
XM2 out inn tail vss sg13_hv_nmos w=80u l=2u ng=8

* MIRROR
XM3 d1 d1 vdd vdd sg13_hv_pmos w=4u l=4u   ; long for low systematic offset
XM4 out d1 vdd vdd sg13_hv_pmos w=4u l=4u

* COMPENSATION
XCc out vss cap_cmim w=40u l=40u   ; 2.4 pF, dominant pole with no external load
.ends
