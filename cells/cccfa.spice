.subckt cccfa y x z w ib ibw vdd vss k=1 kw=1 lz=32 mm=1

* k and kw scale the loop and the W buffer in unit cells at one current density, so Rx falls as 1/k.
* lz is the Z mirrors' length in um (40 at most): longer holds the Z offset, shorter the lag.

* BIAS FROM IB
* Loop, follower and bias devices are two devices in series. Longer single
* devices moved Rx against the lock master by up to 8 %, and the stack keeps
* the unit's Rx at four times its area.
xmbna ib ib sbn vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok={mm}
xmbnb sbn ib vss vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok={mm}
xmbp1a pb ib sbp1 vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok={mm}
xmbp1b sbp1 ib vss vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok={mm}
xmbpa pb pb sbp vdd sg13_hv_pmos w={k*8u*2} l=2u ng={2*ceil(k*8/8)} mm_ok={mm}
xmbpb sbp pb vdd vdd sg13_hv_pmos w={k*8u*2} l=2u ng={2*ceil(k*8/8)} mm_ok={mm}

* INPUT FOLLOWERS
* NMOS at 2/3 um a device and PMOS at 13.8/3 um, so their gate drops match near the lock's current. Each NMOS stack
* sits in its own p-well on its lower source, which removes the body effect from beta and from its drift.
xm1a vdd y s1 n1 sg13_hv_nmos w={k*1u*2} l=3u ng={2*ceil(k*1/8)} mm_ok={mm}
xm1b s1 y n1 n1 sg13_hv_nmos w={k*1u*2} l=3u ng={2*ceil(k*1/8)} mm_ok={mm}
xm1sa n1 ib s1s vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok={mm}
xm1sb s1s ib vss vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok={mm}
* wide enough that |Vtp| - Vtn is taken up by overdrive, and X sits within 55 mV of Y hot and cold
xm3a vss y s3 p1 sg13_hv_pmos w={k*6.9u*2} l=3u ng={4*ceil(k*6.9/16)} mm_ok={mm}
xm3b s3 y p1 p1 sg13_hv_pmos w={k*6.9u*2} l=3u ng={4*ceil(k*6.9/16)} mm_ok={mm}
xm3sa p1 pb s3s vdd sg13_hv_pmos w={k*8u*2} l=2u ng={2*ceil(k*8/8)} mm_ok={mm}
xm3sb s3s pb vdd vdd sg13_hv_pmos w={k*8u*2} l=2u ng={2*ceil(k*8/8)} mm_ok={mm}

* OUTPUT PAIR AT X
* M2 = M1 and M4 = M3, so the pair idles at IB; their gm sets Rx and their drains feed the Z mirrors.
xm2a dp p1 s2 x sg13_hv_nmos w={k*1u*2} l=3u ng={2*ceil(k*1/8)} mm_ok={mm}
xm2b s2 p1 x x sg13_hv_nmos w={k*1u*2} l=3u ng={2*ceil(k*1/8)} mm_ok={mm}
xm4a dn n1 s4 x sg13_hv_pmos w={k*6.9u*2} l=3u ng={4*ceil(k*6.9/16)} mm_ok={mm}
xm4b s4 n1 x x sg13_hv_pmos w={k*6.9u*2} l=3u ng={4*ceil(k*6.9/16)} mm_ok={mm}

* ISOLATED P-WELLS
* The kit's junction of each p-well to its nBuLay, NWell ring at vdd. w and l are the drawn box of fdnr4 (the
* ring's outer edge): two fingers of each device and a dummy at each end in one row, 3.34 um plus a finger's width
* high. The well taps widen where a finger is under 0.87 um, for pSD's minimum area.
xiso1 n1 vdd vss isolbox w={32.09u+2*max(0.3u,0.26u/(k/ceil(k/8)))} l={3.34u+k/ceil(k/8)*1u}
xiso2 x vdd vss isolbox w={32.09u+2*max(0.3u,0.26u/(k/ceil(k/8)))} l={3.34u+k/ceil(k/8)*1u}

* TOP MIRROR OF M2 TO Z
* lz is the NMOS mirror length in um over four devices, and the PMOS mirror
* is half as long over two, both at fixed W/L. lz is 40 at most.
* wide-swing cascodes, biased by the stacks under CASCODE BIAS
xmpci dp vcp api vdd sg13_hv_pmos w={k*4u} l=1u ng={ceil(k*4/8)} mm_ok={mm}
xmpia api dp spi vdd sg13_hv_pmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok={mm}
xmpib spi dp vdd vdd sg13_hv_pmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok={mm}
xmpoa cp dp spo vdd sg13_hv_pmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok={mm}
xmpob spo dp vdd vdd sg13_hv_pmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok={mm}
xmpc z vcp cp vdd sg13_hv_pmos w={k*4u} l=1u ng={ceil(k*4/8)} mm_ok={mm}

* BOTTOM MIRROR OF M4 TO Z
* W/L 2k a device, so M4's drain (the mirror's gate) sits low enough for X at vcm - 0.4 V, fast and hot
xmnci dn vcn ani vss sg13_hv_nmos w={k*2u} l=1u ng={ceil(k*2/8)} mm_ok={mm}
xmnia ani dn sni1 vss sg13_hv_nmos w={k*lz*0.5u} l={lz*0.25u} ng={ceil(k*lz*0.5/8)} mm_ok={mm}
xmnib sni1 dn sni2 vss sg13_hv_nmos w={k*lz*0.5u} l={lz*0.25u} ng={ceil(k*lz*0.5/8)} mm_ok={mm}
xmnic sni2 dn sni3 vss sg13_hv_nmos w={k*lz*0.5u} l={lz*0.25u} ng={ceil(k*lz*0.5/8)} mm_ok={mm}
xmnid sni3 dn vss vss sg13_hv_nmos w={k*lz*0.5u} l={lz*0.25u} ng={ceil(k*lz*0.5/8)} mm_ok={mm}
xmnoa cn dn sno1 vss sg13_hv_nmos w={k*lz*0.5u} l={lz*0.25u} ng={ceil(k*lz*0.5/8)} mm_ok={mm}
xmnob sno1 dn sno2 vss sg13_hv_nmos w={k*lz*0.5u} l={lz*0.25u} ng={ceil(k*lz*0.5/8)} mm_ok={mm}
xmnoc sno2 dn sno3 vss sg13_hv_nmos w={k*lz*0.5u} l={lz*0.25u} ng={ceil(k*lz*0.5/8)} mm_ok={mm}
xmnod sno3 dn vss vss sg13_hv_nmos w={k*lz*0.5u} l={lz*0.25u} ng={ceil(k*lz*0.5/8)} mm_ok={mm}
xmnc z vcn cn vss sg13_hv_nmos w={k*2u} l=1u ng={ceil(k*2/8)} mm_ok={mm}

* CASCODE BIAS AT A QUARTER OF IB
* The long diode stacks put the wide-swing cascodes just above the mirrors
xmcns vcn pb vdd vdd sg13_hv_pmos w={k*2u} l=2u ng={ceil(k*2/8)} mm_ok={mm}
xmcna vcn vcn scn1 vss sg13_hv_nmos w={k*0.6u} l=10u ng={ceil(k*0.6/8)} mm_ok={mm}
xmcnb scn1 vcn scn2 vss sg13_hv_nmos w={k*0.6u} l=10u ng={ceil(k*0.6/8)} mm_ok={mm}
xmcnc scn2 vcn scn3 vss sg13_hv_nmos w={k*0.6u} l=10u ng={ceil(k*0.6/8)} mm_ok={mm}
xmcnd scn3 vcn vss vss sg13_hv_nmos w={k*0.6u} l=10u ng={ceil(k*0.6/8)} mm_ok={mm}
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
* The loop of X again, at IBW, driving W; in an FDNR, cell 1's Rw adds to cell 2's Rx in D.
xmw1a vdd z sw1 n1w sg13_hv_nmos w={kw*1u*2} l=3u ng={2*ceil(kw*1/8)} mm_ok={mm}
xmw1b sw1 z n1w n1w sg13_hv_nmos w={kw*1u*2} l=3u ng={2*ceil(kw*1/8)} mm_ok={mm}
xmw1sa n1w ibw sw1s vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)} mm_ok={mm}
xmw1sb sw1s ibw vss vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)} mm_ok={mm}
xmw3a vss z sw3 p1w sg13_hv_pmos w={kw*6.9u*2} l=3u ng={4*ceil(kw*6.9/16)} mm_ok={mm}
xmw3b sw3 z p1w p1w sg13_hv_pmos w={kw*6.9u*2} l=3u ng={4*ceil(kw*6.9/16)} mm_ok={mm}
xmw3sa p1w pbw sw3s vdd sg13_hv_pmos w={kw*8u*2} l=2u ng={2*ceil(kw*8/8)} mm_ok={mm}
xmw3sb sw3s pbw vdd vdd sg13_hv_pmos w={kw*8u*2} l=2u ng={2*ceil(kw*8/8)} mm_ok={mm}
xmw2a vdd p1w sw2 w sg13_hv_nmos w={kw*1u*2} l=3u ng={2*ceil(kw*1/8)} mm_ok={mm}
xmw2b sw2 p1w w w sg13_hv_nmos w={kw*1u*2} l=3u ng={2*ceil(kw*1/8)} mm_ok={mm}
xmw4a vss n1w sw4 w sg13_hv_pmos w={kw*6.9u*2} l=3u ng={4*ceil(kw*6.9/16)} mm_ok={mm}
xmw4b sw4 n1w w w sg13_hv_pmos w={kw*6.9u*2} l=3u ng={4*ceil(kw*6.9/16)} mm_ok={mm}
xisow1 n1w vdd vss isolbox w={32.09u+2*max(0.3u,0.26u/(kw/ceil(kw/8)))} l={3.34u+kw/ceil(kw/8)*1u}
xisow2 w vdd vss isolbox w={32.09u+2*max(0.3u,0.26u/(kw/ceil(kw/8)))} l={3.34u+kw/ceil(kw/8)*1u}
.ends cccfa
