* CC-CFA: current-controlled current-feedback amplifier (a second-generation current conveyor with a W buffer)
* Y is the high-impedance input. X follows Y through the class-AB translinear loop M1-M4, with the small-signal
* resistance Rx, about 1/(gm2 + gm4), set by IB. Z copies the X current through two wide-swing cascode mirrors, and
* W buffers Z through a second translinear loop of resistance Rw, set by IBW.
* k is the cell's size in unit cells: the bias cell feeds it k unit currents and every loop width scales with k, so
* Rx falls as 1/k at one current density; kw does the same for the W buffer. lz is the Z mirrors' length (um): longer
* mirrors hold the Z offset, shorter ones the lag. Every loop, follower and bias device is two unit devices in
* series, as in the lock master, so that Rx tracks the master.
.subckt cccfa y x z w ib ibw vdd vss k=1 kw=1 lz=32

* BIAS FROM IB
* Loop, follower and bias devices are two unit devices in series with
* unit-width fingers. Longer single devices moved Rx against the lock master
* by up to 8 %, and the stack keeps the unit's Rx at four times its area.
xmbna ib ib sbn vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)}
xmbnb sbn ib vss vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)}
xmbp1a pb ib sbp1 vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)}
xmbp1b sbp1 ib vss vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)}
xmbpa pb pb sbp vdd sg13_hv_pmos w={k*8u*2} l=2u ng={2*ceil(k*8/8)}
xmbpb sbp pb vdd vdd sg13_hv_pmos w={k*8u*2} l=2u ng={2*ceil(k*8/8)}

* INPUT FOLLOWERS
* M1 (NMOS) and M3 (PMOS) shift Y by one gate-source drop each way and drive the output pair's gates.
xm1a vdd y s1 vss sg13_hv_nmos w={k*1u*2} l=3u ng={2*ceil(k*1/8)}
xm1b s1 y n1 vss sg13_hv_nmos w={k*1u*2} l=3u ng={2*ceil(k*1/8)}
xm1sa n1 ib s1s vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)}
xm1sb s1s ib vss vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)}
* M3 is narrow so its overdrive makes up for M2's body effect in the loop
xm3a vss y s3 p1 sg13_hv_pmos w={k*0.5u*2} l=3u ng={2*ceil(k*0.5/8)}
xm3b s3 y p1 p1 sg13_hv_pmos w={k*0.5u*2} l=3u ng={2*ceil(k*0.5/8)}
xm3sa p1 pb s3s vdd sg13_hv_pmos w={k*8u*2} l=2u ng={2*ceil(k*8/8)}
xm3sb s3s pb vdd vdd sg13_hv_pmos w={k*8u*2} l=2u ng={2*ceil(k*8/8)}

* OUTPUT PAIR AT X
* M2 and M4 return X to Y, and their gm sets Rx; their drains feed the Z mirrors.
xm2a dp p1 s2 vss sg13_hv_nmos w={k*0.7u*2} l=3u ng={2*ceil(k*0.7/8)}
xm2b s2 p1 x vss sg13_hv_nmos w={k*0.7u*2} l=3u ng={2*ceil(k*0.7/8)}
xm4a dn n1 s4 x sg13_hv_pmos w={k*1.5u*2} l=3u ng={2*ceil(k*1.5/8)}
xm4b s4 n1 x x sg13_hv_pmos w={k*1.5u*2} l=3u ng={2*ceil(k*1.5/8)}

* TOP MIRROR OF M2 TO Z
* lz is the NMOS mirror length in um over four devices, and the PMOS mirror
* is half as long over two, both at fixed W/L. lz is 40 at most.
* wide-swing cascodes, biased by the stacks under CASCODE BIAS
xmpci dp vcp api vdd sg13_hv_pmos w={k*4u} l=1u ng={ceil(k*4/8)}
xmpia api dp spi vdd sg13_hv_pmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)}
xmpib spi dp vdd vdd sg13_hv_pmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)}
xmpoa cp dp spo vdd sg13_hv_pmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)}
xmpob spo dp vdd vdd sg13_hv_pmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)}
xmpc z vcp cp vdd sg13_hv_pmos w={k*4u} l=1u ng={ceil(k*4/8)}

* BOTTOM MIRROR OF M4 TO Z
xmnci dn vcn ani vss sg13_hv_nmos w={k*2u} l=1u ng={ceil(k*2/8)}
xmnia ani dn sni1 vss sg13_hv_nmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)}
xmnib sni1 dn sni2 vss sg13_hv_nmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)}
xmnic sni2 dn sni3 vss sg13_hv_nmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)}
xmnid sni3 dn vss vss sg13_hv_nmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)}
xmnoa cn dn sno1 vss sg13_hv_nmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)}
xmnob sno1 dn sno2 vss sg13_hv_nmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)}
xmnoc sno2 dn sno3 vss sg13_hv_nmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)}
xmnod sno3 dn vss vss sg13_hv_nmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)}
xmnc z vcn cn vss sg13_hv_nmos w={k*2u} l=1u ng={ceil(k*2/8)}

* CASCODE BIAS AT A QUARTER OF IB
* The long diode stacks put the wide-swing cascodes just above the mirrors
xmcns vcn pb vdd vdd sg13_hv_pmos w={k*2u} l=2u ng={ceil(k*2/8)}
xmcna vcn vcn scn1 vss sg13_hv_nmos w={k*0.6u} l=10u ng={ceil(k*0.6/8)}
xmcnb scn1 vcn scn2 vss sg13_hv_nmos w={k*0.6u} l=10u ng={ceil(k*0.6/8)}
xmcnc scn2 vcn scn3 vss sg13_hv_nmos w={k*0.6u} l=10u ng={ceil(k*0.6/8)}
xmcnd scn3 vcn vss vss sg13_hv_nmos w={k*0.6u} l=10u ng={ceil(k*0.6/8)}
xmcps vcp ib vss vss sg13_hv_nmos w={k*1u} l=2u ng={ceil(k*1/8)}
xmcpa vcp vcp scp vdd sg13_hv_pmos w={k*0.6u} l=8u ng={ceil(k*0.6/8)}
xmcpb scp vcp vdd vdd sg13_hv_pmos w={k*0.6u} l=8u ng={ceil(k*0.6/8)}

* W BUFFER BIAS
xmwbna ibw ibw swbn vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)}
xmwbnb swbn ibw vss vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)}
xmwbp1a pbw ibw swbp1 vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)}
xmwbp1b swbp1 ibw vss vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)}
xmwbpa pbw pbw swbp vdd sg13_hv_pmos w={kw*8u*2} l=2u ng={2*ceil(kw*8/8)}
xmwbpb swbp pbw vdd vdd sg13_hv_pmos w={kw*8u*2} l=2u ng={2*ceil(kw*8/8)}

* W BUFFER
* The loop of X again, at IBW, driving W; in an FDNR, cell 1's Rw adds to cell 2's Rx in D.
xmw1a vdd z sw1 vss sg13_hv_nmos w={kw*1u*2} l=3u ng={2*ceil(kw*1/8)}
xmw1b sw1 z n1w vss sg13_hv_nmos w={kw*1u*2} l=3u ng={2*ceil(kw*1/8)}
xmw1sa n1w ibw sw1s vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)}
xmw1sb sw1s ibw vss vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)}
xmw3a vss z sw3 p1w sg13_hv_pmos w={kw*0.5u*2} l=3u ng={2*ceil(kw*0.5/8)}
xmw3b sw3 z p1w p1w sg13_hv_pmos w={kw*0.5u*2} l=3u ng={2*ceil(kw*0.5/8)}
xmw3sa p1w pbw sw3s vdd sg13_hv_pmos w={kw*8u*2} l=2u ng={2*ceil(kw*8/8)}
xmw3sb sw3s pbw vdd vdd sg13_hv_pmos w={kw*8u*2} l=2u ng={2*ceil(kw*8/8)}
xmw2a vdd p1w sw2 vss sg13_hv_nmos w={kw*0.7u*2} l=3u ng={2*ceil(kw*0.7/8)}
xmw2b sw2 p1w w vss sg13_hv_nmos w={kw*0.7u*2} l=3u ng={2*ceil(kw*0.7/8)}
xmw4a vss n1w sw4 w sg13_hv_pmos w={kw*1.5u*2} l=3u ng={2*ceil(kw*1.5/8)}
xmw4b sw4 n1w w w sg13_hv_pmos w={kw*1.5u*2} l=3u ng={2*ceil(kw*1.5/8)}
.ends cccfa
