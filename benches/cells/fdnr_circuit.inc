* MISMATCH-FREE MASTER
* A copy of cells/cccfa.spice with mm_ok=0, so the lock emulation does not
* pass the master's own mismatch on to both arms. Keep it equal to the cell.
.subckt cccfa_nominal y x z w ib ibw vdd vss k=1 kw=1 lz=32
* BIAS FROM IB
xmbna ib ib sbn vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok=0
xmbnb sbn ib vss vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok=0
xmbp1a pb ib sbp1 vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok=0
xmbp1b sbp1 ib vss vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok=0
xmbpa pb pb sbp vdd sg13_hv_pmos w={k*8u*2} l=2u ng={2*ceil(k*8/8)} mm_ok=0
xmbpb sbp pb vdd vdd sg13_hv_pmos w={k*8u*2} l=2u ng={2*ceil(k*8/8)} mm_ok=0

* INPUT FOLLOWERS
xm1a vdd y s1 vss sg13_hv_nmos w={k*1u*2} l=3u ng={2*ceil(k*1/8)} mm_ok=0
xm1b s1 y n1 vss sg13_hv_nmos w={k*1u*2} l=3u ng={2*ceil(k*1/8)} mm_ok=0
xm1sa n1 ib s1s vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok=0
xm1sb s1s ib vss vss sg13_hv_nmos w={k*4u*2} l=2u ng={2*ceil(k*4/8)} mm_ok=0
xm3a vss y s3 p1 sg13_hv_pmos w={k*0.5u*2} l=3u ng={2*ceil(k*0.5/8)} mm_ok=0
xm3b s3 y p1 p1 sg13_hv_pmos w={k*0.5u*2} l=3u ng={2*ceil(k*0.5/8)} mm_ok=0
xm3sa p1 pb s3s vdd sg13_hv_pmos w={k*8u*2} l=2u ng={2*ceil(k*8/8)} mm_ok=0
xm3sb s3s pb vdd vdd sg13_hv_pmos w={k*8u*2} l=2u ng={2*ceil(k*8/8)} mm_ok=0

* OUTPUT PAIR AT X
xm2a dp p1 s2 vss sg13_hv_nmos w={k*0.7u*2} l=3u ng={2*ceil(k*0.7/8)} mm_ok=0
xm2b s2 p1 x vss sg13_hv_nmos w={k*0.7u*2} l=3u ng={2*ceil(k*0.7/8)} mm_ok=0
xm4a dn n1 s4 x sg13_hv_pmos w={k*1.5u*2} l=3u ng={2*ceil(k*1.5/8)} mm_ok=0
xm4b s4 n1 x x sg13_hv_pmos w={k*1.5u*2} l=3u ng={2*ceil(k*1.5/8)} mm_ok=0

* TOP MIRROR OF M2 TO Z
xmpci dp vcp api vdd sg13_hv_pmos w={k*4u} l=1u ng={ceil(k*4/8)} mm_ok=0
xmpia api dp spi vdd sg13_hv_pmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok=0
xmpib spi dp vdd vdd sg13_hv_pmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok=0
xmpoa cp dp spo vdd sg13_hv_pmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok=0
xmpob spo dp vdd vdd sg13_hv_pmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok=0
xmpc z vcp cp vdd sg13_hv_pmos w={k*4u} l=1u ng={ceil(k*4/8)} mm_ok=0

* BOTTOM MIRROR OF M4 TO Z
xmnci dn vcn ani vss sg13_hv_nmos w={k*2u} l=1u ng={ceil(k*2/8)} mm_ok=0
xmnia ani dn sni1 vss sg13_hv_nmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok=0
xmnib sni1 dn sni2 vss sg13_hv_nmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok=0
xmnic sni2 dn sni3 vss sg13_hv_nmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok=0
xmnid sni3 dn vss vss sg13_hv_nmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok=0
xmnoa cn dn sno1 vss sg13_hv_nmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok=0
xmnob sno1 dn sno2 vss sg13_hv_nmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok=0
xmnoc sno2 dn sno3 vss sg13_hv_nmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok=0
xmnod sno3 dn vss vss sg13_hv_nmos w={k*lz*0.25u} l={lz*0.25u} ng={ceil(k*lz*0.25/8)} mm_ok=0
xmnc z vcn cn vss sg13_hv_nmos w={k*2u} l=1u ng={ceil(k*2/8)} mm_ok=0

* CASCODE BIAS AT A QUARTER OF IB
xmcns vcn pb vdd vdd sg13_hv_pmos w={k*2u} l=2u ng={ceil(k*2/8)} mm_ok=0
xmcna vcn vcn scn1 vss sg13_hv_nmos w={k*0.6u} l=10u ng={ceil(k*0.6/8)} mm_ok=0
xmcnb scn1 vcn scn2 vss sg13_hv_nmos w={k*0.6u} l=10u ng={ceil(k*0.6/8)} mm_ok=0
xmcnc scn2 vcn scn3 vss sg13_hv_nmos w={k*0.6u} l=10u ng={ceil(k*0.6/8)} mm_ok=0
xmcnd scn3 vcn vss vss sg13_hv_nmos w={k*0.6u} l=10u ng={ceil(k*0.6/8)} mm_ok=0
xmcps vcp ib vss vss sg13_hv_nmos w={k*1u} l=2u ng={ceil(k*1/8)} mm_ok=0
xmcpa vcp vcp scp vdd sg13_hv_pmos w={k*0.6u} l=8u ng={ceil(k*0.6/8)} mm_ok=0
xmcpb scp vcp vdd vdd sg13_hv_pmos w={k*0.6u} l=8u ng={ceil(k*0.6/8)} mm_ok=0

* W BUFFER BIAS
xmwbna ibw ibw swbn vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)} mm_ok=0
xmwbnb swbn ibw vss vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)} mm_ok=0
xmwbp1a pbw ibw swbp1 vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)} mm_ok=0
xmwbp1b swbp1 ibw vss vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)} mm_ok=0
xmwbpa pbw pbw swbp vdd sg13_hv_pmos w={kw*8u*2} l=2u ng={2*ceil(kw*8/8)} mm_ok=0
xmwbpb swbp pbw vdd vdd sg13_hv_pmos w={kw*8u*2} l=2u ng={2*ceil(kw*8/8)} mm_ok=0

* W BUFFER
xmw1a vdd z sw1 vss sg13_hv_nmos w={kw*1u*2} l=3u ng={2*ceil(kw*1/8)} mm_ok=0
xmw1b sw1 z n1w vss sg13_hv_nmos w={kw*1u*2} l=3u ng={2*ceil(kw*1/8)} mm_ok=0
xmw1sa n1w ibw sw1s vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)} mm_ok=0
xmw1sb sw1s ibw vss vss sg13_hv_nmos w={kw*4u*2} l=2u ng={2*ceil(kw*4/8)} mm_ok=0
xmw3a vss z sw3 p1w sg13_hv_pmos w={kw*0.5u*2} l=3u ng={2*ceil(kw*0.5/8)} mm_ok=0
xmw3b sw3 z p1w p1w sg13_hv_pmos w={kw*0.5u*2} l=3u ng={2*ceil(kw*0.5/8)} mm_ok=0
xmw3sa p1w pbw sw3s vdd sg13_hv_pmos w={kw*8u*2} l=2u ng={2*ceil(kw*8/8)} mm_ok=0
xmw3sb sw3s pbw vdd vdd sg13_hv_pmos w={kw*8u*2} l=2u ng={2*ceil(kw*8/8)} mm_ok=0
xmw2a vdd p1w sw2 vss sg13_hv_nmos w={kw*0.7u*2} l=3u ng={2*ceil(kw*0.7/8)} mm_ok=0
xmw2b sw2 p1w w vss sg13_hv_nmos w={kw*0.7u*2} l=3u ng={2*ceil(kw*0.7/8)} mm_ok=0
xmw4a vss n1w sw4 w sg13_hv_pmos w={kw*1.5u*2} l=3u ng={2*ceil(kw*1.5/8)} mm_ok=0
xmw4b sw4 n1w w w sg13_hv_pmos w={kw*1.5u*2} l=3u ng={2*ceil(kw*1.5/8)} mm_ok=0
.ends cccfa_nominal

.param vcm={0.45*vdd}
.param ibunit=0.7u
.param kick=5n
.param rbleed=10meg
.param cport=80p
.param window=0.25

vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vctl ctl 0 1

* RHIGH REPLICA AND MASTER CELL FOR THE LOCK EMULATION
irep 0 rep 1u
xrep rep 0 0 rhigh w=1u l=20u mm_ok=0
vcap capn 0 dc 0 ac 1
xcap capn 0 cap_cmim w=100u l=100u mm_ok=0
gibm vdd ibm ctl 0 {ibunit}
gibwm vdd ibwm ctl 0 {ibunit}
ixm 0 xm dc 0 ac 1
vzm zm 0 {vcm}
xmaster vcm xm zm wm ibm ibwm vdd 0 cccfa_nominal k=1 kw=1

* FDNR UNDER TEST WITH ITS BIAS
.subckt fix_fdnr2 a vcm vdd ctl
gib1 vdd ib1 ctl 0 {2.68*ibunit}
gib2 vdd ib2 ctl 0 {1.8*ibunit}
gibw1 vdd ibw1 ctl 0 {2.25*ibunit}
iibw2 vdd ibw2 {0.5*ibunit*iref_scale}
xdut a vcm ib1 ib2 ibw1 ibw2 vdd 0 fdnr2
.ends fix_fdnr2

.subckt fix_fdnr4 a vcm vdd ctl
gib1 vdd ib1 ctl 0 {0.9603*ibunit}
gib2 vdd ib2 ctl 0 {1.8*ibunit}
gibw1 vdd ibw1 ctl 0 {2.25*ibunit}
iibw2 vdd ibw2 {0.5*ibunit*iref_scale}
xdut a vcm ib1 ib2 ibw1 ibw2 vdd 0 fdnr4
.ends fix_fdnr4

* PORT IMPEDANCE: AC CURRENT INTO THE PORT, BLEEDER TO VCM
xac2 a2 vcm vdd ctl fix_fdnr2
rb2 a2 vcm {rbleed}
iac2 0 a2 dc 0 ac 1
xac4 a4 vcm vdd ctl fix_fdnr4
rb4 a4 vcm {rbleed}
iac4 0 a4 dc 0 ac 1

.csparam rbleed={rbleed}
.csparam window={window}
