* LOCK EMULATION
* IB1, IB2 and the W1 bias follow the lock, which holds the master's Rx at
* 100 kOhm times the corner's rhigh over its typical value (29.725 kOhm for
* this replica at 27 C). The W2 bias comes from iref and does not. The
* lock's sources follow v(ctl), changed with alter: alterparam with reset
* left the PSP small-signal state stale in this ngspice.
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

* PORT LEVELS
op
let port2_mv = (v(a2)-v(vcm))*1000
let port4_mv = (v(a4)-v(vcm))*1000
let idd = -i(vdd)*1e6
set port2_mv = $&port2_mv
set port4_mv = $&port4_mv
set idd = $&idd
* Z1 and Z2 against vcm, in mV
let z1_2 = (v(xac2.xdut.z1)-v(vcm))*1000
let z2_2 = (v(xac2.xdut.z2)-v(vcm))*1000
let z1_4 = (v(xac4.xdut.z1)-v(vcm))*1000
let z2_4 = (v(xac4.xdut.z2)-v(vcm))*1000
set z1_2 = $&z1_2
set z2_2 = $&z2_2
set z1_4 = $&z1_4
set z2_4 = $&z2_4

* REQ AND D
* Re Zin = Req - 1/(w^2 D), solved at 3 kHz and five times crossover
ac dec 40 100 10meg
let icap = mag(i(vcap))
meas ac capnow find icap at=3k
let cap_ratio = capnow/(2*pi*3k)/15.016e-12
let wlo = 2*pi*3k
let wmid = 2*pi*10k
let w2hi = 2*pi*233k
let w4hi = 2*pi*155k
let zin2 = 1/(1/v(a2)-1/rbleed)
let zin4 = 1/(1/v(a4)-1/rbleed)
let re2 = real(zin2)
let im2 = imag(zin2)
let re4 = real(zin4)
let im4 = imag(zin4)
meas ac re2lo find re2 at=3k
meas ac im2lo find im2 at=3k
meas ac im2mid find im2 at=10k
meas ac re2hi find re2 at=233k
meas ac re4lo find re4 at=3k
meas ac im4lo find im4 at=3k
meas ac im4mid find im4 at=10k
meas ac re4hi find re4 at=155k
let d2 = (1/wlo^2-1/w2hi^2)/(re2hi-re2lo)
let req2 = re2hi+1/(w2hi^2*d2)
let d4 = (1/wlo^2-1/w4hi^2)/(re4hi-re4lo)
let req4 = re4hi+1/(w4hi^2*d4)
let d2corner = d2/(3.093e-16*$rhigh_ratio*cap_ratio^2)
let d4corner = d4/(2.514e-16*$rhigh_ratio*cap_ratio^2)

echo "pass $pass: rhigh_ratio $rhigh_ratio, ib_scale $scale"
if $pass eq -40
  set d2cold = $&d2corner
  set d4cold = $&d4corner
end
if $pass eq 85
  let fdnr2_gain_drift_pct = ($d2cold/d2corner-1)*100
  let fdnr4_gain_drift_pct = ($d4cold/d4corner-1)*100
  print fdnr2_gain_drift_pct fdnr4_gain_drift_pct
end

if $pass eq 0
echo "rhigh_ratio = $rhigh_ratio"
echo "ib_scale = $scale"
echo "fdnr2_port_offset_mv = $port2_mv"
echo "fdnr4_port_offset_mv = $port4_mv"
echo "bench_idd_ua = $idd"
echo "fdnr2_z1_mv = $z1_2"
echo "fdnr2_z2_mv = $z2_2"
echo "fdnr4_z1_mv = $z1_4"
echo "fdnr4_z2_mv = $z2_4"
let fdnr2_d_fs = d2
let fdnr2_req_ohm = req2
let fdnr4_d_fs = d4
let fdnr4_req_ohm = req4
let fdnr2_d_err_pct = (d2/3.093e-16-1)*100
let fdnr4_d_err_pct = (d4/2.514e-16-1)*100
let fdnr2_req_err_pct = (req2/37.6e3-1)*100
let fdnr4_req_err_pct = (req4/104.0e3-1)*100
* Against the design scaled to the corner's rhigh and MIM (15.016 pF replica at typical)
let fdnr2_req_corner_err_pct = (req2/(37.6e3*$rhigh_ratio)-1)*100
let fdnr4_req_corner_err_pct = (req4/(104.0e3*$rhigh_ratio)-1)*100
let fdnr2_d_corner_err_pct = (d2corner-1)*100
let fdnr4_d_corner_err_pct = (d4corner-1)*100
let fdnr2_sign_ok = re2lo lt 0
let fdnr4_sign_ok = re4lo lt 0

* Lag of the D term, D(1 + s tau), with the port's shunt capacitance Cp:
* Im Zin = tau/(w D) - Cp/(w^3 D^2) below crossover, solved at 3 and 10 kHz
let det2 = -1/(wlo*d2)/(wmid^3*d2^2)+1/(wmid*d2)/(wlo^3*d2^2)
let fdnr2_loop_lag_ns = (-im2lo/(wmid^3*d2^2)+im2mid/(wlo^3*d2^2))/det2*1e9
let fdnr2_port_cap_ff = (im2mid/(wlo*d2)-im2lo/(wmid*d2))/det2*1e15
let det4 = -1/(wlo*d4)/(wmid^3*d4^2)+1/(wmid*d4)/(wlo^3*d4^2)
let fdnr4_loop_lag_ns = (-im4lo/(wmid^3*d4^2)+im4mid/(wlo^3*d4^2))/det4*1e9
let fdnr4_port_cap_ff = (im4mid/(wlo*d4)-im4lo/(wmid*d4))/det4*1e15
print cap_ratio
print fdnr2_req_ohm fdnr2_req_err_pct fdnr2_req_corner_err_pct fdnr2_d_fs fdnr2_d_err_pct fdnr2_d_corner_err_pct fdnr2_sign_ok fdnr2_loop_lag_ns fdnr2_port_cap_ff
print fdnr4_req_ohm fdnr4_req_err_pct fdnr4_req_corner_err_pct fdnr4_d_fs fdnr4_d_err_pct fdnr4_d_corner_err_pct fdnr4_sign_ok fdnr4_loop_lag_ns fdnr4_port_cap_ff
end
