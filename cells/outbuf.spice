.subckt outbuf in out ib vdd vss mm=1

* BIAS
XMd ib ib vss vss sg13_hv_nmos w=4u l=2u mm_ok={mm}   ; 4 uA diode
XMn pg ib vss vss sg13_hv_nmos w=2u l=2u mm_ok={mm}   ; half copy, 2 uA leg
XMpd pg pg vdd vdd sg13_hv_pmos w=6u l=1u mm_ok={mm}
XMps out pg vdd vdd sg13_hv_pmos w=108u l=1u ng=12 mm_ok={mm}   ; x18, about 40 uA, low Vdsat for headroom

* FOLLOWER
* The n-well sits on the source, so Vsg follows only the current and no body effect enters the gain.
XM1 vss in out out sg13_hv_pmos w=100u l=0.5u ng=10 mm_ok={mm}   ; wide and short for low Vsg
.ends
