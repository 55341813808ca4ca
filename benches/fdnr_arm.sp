fdnr4 arm bench
.include ../cells/cccfa.spice
.include ../cells/fdnr4.spice

.param vcm={0.45*vdd}
.param ibunit=0.7u
.param rbleed=10meg

vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vctl ctl 0 1

* RHIGH AND MIM REPLICAS, MASTER CELL FOR THE LOCK EMULATION
irep 0 rep 1u
xrep rep 0 0 rhigh w=1u l=20u
vcap capn 0 dc 0 ac 1
xcap capn 0 cap_cmim w=100u l=100u
gibm vdd ibm ctl 0 {ibunit}
gibwm vdd ibwm ctl 0 {ibunit}
ixm 0 xm dc 0 ac 1
vzm zm 0 {vcm}
xmaster vcm xm zm wm ibm ibwm vdd 0 cccfa k=1 kw=1

* FDNR UNDER TEST: AC CURRENT INTO THE PORT, BLEEDER TO VCM
gib1 vdd ib1 ctl 0 {0.9603*ibunit}
gib2 vdd ib2 ctl 0 {1.8*ibunit}
gibw1 vdd ibw1 ctl 0 {2.25*ibunit}
iibw2 vdd ibw2 {0.5*ibunit*iref_scale}
xdut a vcm ib1 ib2 ibw1 ibw2 vdd 0 fdnr4
rb a vcm {rbleed}
iac 0 a dc 0 ac 1

.csparam rbleed={rbleed}

.control
set num_threads=1

* LOCK EMULATION
* As in benches/cells/fdnr.sp: the lock's sources follow v(ctl) until the
* master's Rx is 100 kOhm times the corner's rhigh over its typical value.
op
let rhigh_ratio = v(rep)/1u/29.725e3
let rxtarget = 100e3*rhigh_ratio
set rhigh_ratio = $&rhigh_ratio
set rxtarget = $&rxtarget
set scale = 1
* Rx falls about as IB^-0.55 in strong inversion; the measured slope replaces that guess once the scale has
* moved, and the loop stops once Rx is within 1e-5 of its target.
set slope = 0.55
set lastscale = 1
set lastrx = 1
repeat 12
  ac lin 1 1k 1k
  let rxnow = real(mag(v(xm)))
  if abs(rxnow/$rxtarget - 1) < 1e-5
    break
  end
  let step = abs(ln($scale/$lastscale))
  if step > 1e-3
    let slopenow = -ln(rxnow/$lastrx)/ln($scale/$lastscale)
    if slopenow > 0.3
      if slopenow < 2.5
        set slope = $&slopenow
      end
    end
  end
  set lastscale = $scale
  set lastrx = $&rxnow
  let newscale = $scale*(rxnow/$rxtarget)^(1/$slope)
  set scale = $&newscale
  alter vctl dc = $scale
end
if abs(rxnow/$rxtarget - 1) > 1e-4
  echo "Error: the lock emulation ended at $&rxnow Ohm, not at its target of $rxtarget Ohm"
end
echo "ib_scale = $scale"

* REQ AND D
* Re Zin = Req - 1/(w^2 D), read at 3 kHz and at five times crossover
ac dec 40 100 1meg
let zin = 1/(1/v(a)-1/rbleed)
let re = real(zin)
let icap = mag(i(vcap))
meas ac relo find re at=3k
meas ac rehi find re at=155k
meas ac capnow find icap at=3k
let wlo = 2*pi*3k
let whi = 2*pi*155k
let d_fs = (1/wlo^2-1/whi^2)/(rehi-relo)
let req_ohm = rehi+1/(whi^2*d_fs)
let cap_ratio = capnow/(2*pi*3k)/15.016e-12

* Against the design scaled to the corner's rhigh and MIM
let d_corner_err_pct = (d_fs/(2.514e-16*$rhigh_ratio*cap_ratio^2)-1)*100
let req_corner_err_pct = (req_ohm/(104.0e3*$rhigh_ratio)-1)*100
let sign_ok = relo lt 0
echo "d_fs = $&d_fs"
echo "req_ohm = $&req_ohm"
echo "d_corner_err_pct = $&d_corner_err_pct"
echo "req_corner_err_pct = $&req_corner_err_pct"
echo "sign_ok = $&sign_ok"
.endc
.end
