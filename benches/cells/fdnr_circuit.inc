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
* Both free of mismatch, so the lock does not pass the master's own draw on to both arms.
irep 0 rep 1u
xrep rep 0 0 rhigh w=1u l=20u mm_ok=0
vcap capn 0 dc 0 ac 1
xcap capn 0 cap_cmim w=100u l=100u mm_ok=0
gibm vdd ibm ctl 0 {ibunit}
gibwm vdd ibwm ctl 0 {ibunit}
ixm 0 xm dc 0 ac 1
vzm zm 0 {vcm}
xmaster vcm xm zm wm ibm ibwm vdd 0 cccfa k=1 kw=1 mm=0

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
