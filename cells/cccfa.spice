.subckt cccfa y x z w ib ibw vdd vss k=1 kw=1 lz=32 mm=1

* k and kw count unit cells of the loop and the W buffer at one current density. Rx scales as 1/k.
* lz is the Z mirror length in um, 40 at most. Longer mirrors reduce the Z offset and shorter ones the lag.

* BIAS FROM IB
* Loop, follower and bias devices are stacks of two, which keep the unit Rx at four times the area.
* Longer single devices moved Rx against the lock master by up to 8 %.
* IB diode
xmbna ib ib sbn vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok={mm}
xmbnb sbn ib vss vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok={mm}
* Mirror to pb
xmbp1a pb ib sbp1 vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok={mm}
xmbp1b sbp1 ib vss vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok={mm}
* pb diode
xmbpa pb pb sbp vdd sg13_hv_pmos w={k*8u*2} l=2u ng={2*ceil(k*8/8)} mm_ok={mm}
xmbpb sbp pb vdd vdd sg13_hv_pmos w={k*8u*2} l=2u ng={2*ceil(k*8/8)} mm_ok={mm}

* INPUT FOLLOWERS
* NMOS at 2/3 um and PMOS at 13.8/3 um a device match their gate drops near the lock current.
* Each NMOS stack sits in a separate p-well tied to its lower source, which removes the body effect from beta
* and from its drift.
* NMOS follower and sink
xm1a vdd y s1 n1 sg13_hv_nmos w={k*1u*2} l=3u ng={2*ceil(k*1/8)} mm_ok={mm}
xm1b s1 y n1 n1 sg13_hv_nmos w={k*1u*2} l=3u ng={2*ceil(k*1/8)} mm_ok={mm}
xm1sa n1 ib s1s vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok={mm}
xm1sb s1s ib vss vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok={mm}
* PMOS follower and source
* The PMOS is wide enough for overdrive to take up |Vtp| - Vtn. X then sits within 55 mV of Y hot and cold.
xm3a vss y s3 p1 sg13_hv_pmos w={k*6.9u*2} l=3u ng={4*ceil(k*6.9/16)} mm_ok={mm}
xm3b s3 y p1 p1 sg13_hv_pmos w={k*6.9u*2} l=3u ng={4*ceil(k*6.9/16)} mm_ok={mm}
xm3sa p1 pb s3s vdd sg13_hv_pmos w={k*8u*2} l=2u ng={2*ceil(k*8/8)} mm_ok={mm}
xm3sb s3s pb vdd vdd sg13_hv_pmos w={k*8u*2} l=2u ng={2*ceil(k*8/8)} mm_ok={mm}

* OUTPUT PAIR AT X
* M2 and M4 copy M1 and M3, so the pair idles at IB.
xm2a dp p1 s2 x sg13_hv_nmos w={k*1u*2} l=3u ng={2*ceil(k*1/8)} mm_ok={mm}
xm2b s2 p1 x x sg13_hv_nmos w={k*1u*2} l=3u ng={2*ceil(k*1/8)} mm_ok={mm}
xm4a dn n1 s4 x sg13_hv_pmos w={k*6.9u*2} l=3u ng={4*ceil(k*6.9/16)} mm_ok={mm}
xm4b s4 n1 x x sg13_hv_pmos w={k*6.9u*2} l=3u ng={4*ceil(k*6.9/16)} mm_ok={mm}

* ISOLATED P-WELLS
* PDK junction of each p-well to its nBuLay and NWell ring at vdd
* w and l are the outer edge of the ring as drawn in fdnr4. One row holds two fingers of each device and a dummy
* at each end, and is 3.34 um plus one finger width high. The well taps are widened for fingers under 0.87 um to
* meet the pSD minimum area.
xiso1 n1 vdd vss isolbox w={32.09u+2*max(0.3u,0.26u/(k/ceil(k/8)))} l={3.34u+k/ceil(k/8)*1u}
xiso2 x vdd vss isolbox w={32.09u+2*max(0.3u,0.26u/(k/ceil(k/8)))} l={3.34u+k/ceil(k/8)*1u}

* TOP MIRROR OF M2 TO Z
* The NMOS mirror spreads lz over four devices and the PMOS mirror half of it over two, both at fixed W/L.
* Input side
xmpci dp vcp api vdd sg13_hv_pmos w={k*4u} l=1u ng={ceil(k*4/8)} mm_ok={mm}
xmpia api dp spi vdd sg13_hv_pmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok={mm}
xmpib spi dp vdd vdd sg13_hv_pmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok={mm}
* Output side
xmpoa cp dp spo vdd sg13_hv_pmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok={mm}
xmpob spo dp vdd vdd sg13_hv_pmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok={mm}
xmpc z vcp cp vdd sg13_hv_pmos w={k*4u} l=1u ng={ceil(k*4/8)} mm_ok={mm}

* BOTTOM MIRROR OF M4 TO Z
* W/L of 2k a device keeps the mirror gate (M4 drain) low enough for X at vcm - 0.4 V, fast and hot.
* Input side
xmnci dn vcn ani vss sg13_hv_nmos w={k*2u} l=1u ng={ceil(k*2/8)} mm_ok={mm}
xmnia ani dn sni1 vss sg13_hv_nmos w={k*lz*0.5u} l={lz*0.25u} ng={ceil(k*lz*0.5/8)} mm_ok={mm}
xmnib sni1 dn sni2 vss sg13_hv_nmos w={k*lz*0.5u} l={lz*0.25u} ng={ceil(k*lz*0.5/8)} mm_ok={mm}
xmnic sni2 dn sni3 vss sg13_hv_nmos w={k*lz*0.5u} l={lz*0.25u} ng={ceil(k*lz*0.5/8)} mm_ok={mm}
xmnid sni3 dn vss vss sg13_hv_nmos w={k*lz*0.5u} l={lz*0.25u} ng={ceil(k*lz*0.5/8)} mm_ok={mm}
* Output side
xmnoa cn dn sno1 vss sg13_hv_nmos w={k*lz*0.5u} l={lz*0.25u} ng={ceil(k*lz*0.5/8)} mm_ok={mm}
xmnob sno1 dn sno2 vss sg13_hv_nmos w={k*lz*0.5u} l={lz*0.25u} ng={ceil(k*lz*0.5/8)} mm_ok={mm}
xmnoc sno2 dn sno3 vss sg13_hv_nmos w={k*lz*0.5u} l={lz*0.25u} ng={ceil(k*lz*0.5/8)} mm_ok={mm}
xmnod sno3 dn vss vss sg13_hv_nmos w={k*lz*0.5u} l={lz*0.25u} ng={ceil(k*lz*0.5/8)} mm_ok={mm}
xmnc z vcn cn vss sg13_hv_nmos w={k*2u} l=1u ng={ceil(k*2/8)} mm_ok={mm}

* CASCODE BIAS AT A QUARTER OF IB
* Long diode stacks set the wide-swing cascodes just above the mirrors.
* NMOS cascode gate
xmcns vcn pb vdd vdd sg13_hv_pmos w={k*2u} l=2u ng={ceil(k*2/8)} mm_ok={mm}
xmcna vcn vcn scn1 vss sg13_hv_nmos w={k*0.6u} l=10u ng={ceil(k*0.6/8)} mm_ok={mm}
xmcnb scn1 vcn scn2 vss sg13_hv_nmos w={k*0.6u} l=10u ng={ceil(k*0.6/8)} mm_ok={mm}
xmcnc scn2 vcn scn3 vss sg13_hv_nmos w={k*0.6u} l=10u ng={ceil(k*0.6/8)} mm_ok={mm}
xmcnd scn3 vcn vss vss sg13_hv_nmos w={k*0.6u} l=10u ng={ceil(k*0.6/8)} mm_ok={mm}
* PMOS cascode gate
xmcps vcp ib vss vss sg13_hv_nmos w={k*1u} l=2u ng={ceil(k*1/8)} mm_ok={mm}
xmcpa vcp vcp scp vdd sg13_hv_pmos w={k*0.6u} l=8u ng={ceil(k*0.6/8)} mm_ok={mm}
xmcpb scp vcp vdd vdd sg13_hv_pmos w={k*0.6u} l=8u ng={ceil(k*0.6/8)} mm_ok={mm}

* W BUFFER BIAS
xmwbna ibw ibw swbn vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)} mm_ok={mm}
xmwbnb swbn ibw vss vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)} mm_ok={mm}
xmwbp1a pbw ibw swbp1 vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)} mm_ok={mm}
xmwbp1b swbp1 ibw vss vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)} mm_ok={mm}
xmwbpa pbw pbw swbp vdd sg13_hv_pmos w={kw*8u*2} l=2u ng={2*ceil(kw*8/8)} mm_ok={mm}
xmwbpb swbp pbw vdd vdd sg13_hv_pmos w={kw*8u*2} l=2u ng={2*ceil(kw*8/8)} mm_ok={mm}

* W BUFFER
* Copy of the X loop at IBW
* In an FDNR, Rw of cell 1 adds to Rx of cell 2 in D.
* Followers from Z
xmw1a vdd z sw1 n1w sg13_hv_nmos w={kw*1u*2} l=3u ng={2*ceil(kw*1/8)} mm_ok={mm}
xmw1b sw1 z n1w n1w sg13_hv_nmos w={kw*1u*2} l=3u ng={2*ceil(kw*1/8)} mm_ok={mm}
xmw1sa n1w ibw sw1s vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)} mm_ok={mm}
xmw1sb sw1s ibw vss vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)} mm_ok={mm}
xmw3a vss z sw3 p1w sg13_hv_pmos w={kw*6.9u*2} l=3u ng={4*ceil(kw*6.9/16)} mm_ok={mm}
xmw3b sw3 z p1w p1w sg13_hv_pmos w={kw*6.9u*2} l=3u ng={4*ceil(kw*6.9/16)} mm_ok={mm}
xmw3sa p1w pbw sw3s vdd sg13_hv_pmos w={kw*8u*2} l=2u ng={2*ceil(kw*8/8)} mm_ok={mm}
xmw3sb sw3s pbw vdd vdd sg13_hv_pmos w={kw*8u*2} l=2u ng={2*ceil(kw*8/8)} mm_ok={mm}
* Output pair at W
xmw2a vdd p1w sw2 w sg13_hv_nmos w={kw*1u*2} l=3u ng={2*ceil(kw*1/8)} mm_ok={mm}
xmw2b sw2 p1w w w sg13_hv_nmos w={kw*1u*2} l=3u ng={2*ceil(kw*1/8)} mm_ok={mm}
xmw4a vss n1w sw4 w sg13_hv_pmos w={kw*6.9u*2} l=3u ng={4*ceil(kw*6.9/16)} mm_ok={mm}
xmw4b sw4 n1w w w sg13_hv_pmos w={kw*6.9u*2} l=3u ng={4*ceil(kw*6.9/16)} mm_ok={mm}
* Isolated p-wells
xisow1 n1w vdd vss isolbox w={32.09u+2*max(0.3u,0.26u/(kw/ceil(kw/8)))} l={3.34u+kw/ceil(kw/8)*1u}
xisow2 w vdd vss isolbox w={32.09u+2*max(0.3u,0.26u/(kw/ceil(kw/8)))} l={3.34u+kw/ceil(kw/8)*1u}
.ends cccfa
