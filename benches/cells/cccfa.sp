cccfa cell bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/cccfa.spice

.param vcm={0.45*vdd}
.param window=0.4
.param portwindow=0.25
.param ibunit=0.7u
.param kdut=1
.param kwdut=1
.param kload=1.8
* Code 0 asks 1.18 uA at ss with bcs rhigh, 3.0 V, 85 C (this bench at that crossing), the most of any point at
* 3.0 V, so the knee sweep reaches at least 1.3 times that at every corner
.param knee_ib_floor=1.54u

* RHIGH REPLICA FOR THE LOCK EMULATION
irep 0 rep 1u
xrep rep 0 0 rhigh w=1u l=20u

* RX AND ALPHA: Y AT THE LEVEL, AC CURRENT INTO X, Z SHORTED, W INTO THE NEXT X
.subckt fix_rx vdd ctl lvl=1
gib vdd ib ctl 0 {kdut*ibunit}
gibw vdd ibw ctl 0 {kwdut*ibunit}
vy y 0 {lvl}
ix 0 x dc 0 ac 1
vz z 0 {lvl}
xdut y x z w ib ibw vdd 0 cccfa k={kdut} kw={kwdut}
gibl vdd ibl ctl 0 {kload*ibunit}
iibwl vdd ibwl {ibunit}
vyl yl 0 {vcm}
vzl zl 0 {vcm}
xload yl w zl wl ibl ibwl vdd 0 cccfa k={kload} kw=1 lz=4
.ends fix_rx

* BETA: AC ON Y, X OPEN
.subckt fix_beta vdd ctl lvl=1
gib vdd ib ctl 0 {kdut*ibunit}
gibw vdd ibw ctl 0 {kwdut*ibunit}
vy y 0 dc {lvl} ac 1
vz z 0 {lvl}
xdut y x z w ib ibw vdd 0 cccfa k={kdut} kw={kwdut}
.ends fix_beta

* GAMMA: AC ON Z, W OPEN
.subckt fix_gamma vdd ctl lvl=1
gib vdd ib ctl 0 {kdut*ibunit}
gibw vdd ibw ctl 0 {kwdut*ibunit}
vy y 0 {lvl}
vz z 0 dc {lvl} ac 1
xdut y x z w ib ibw vdd 0 cccfa k={kdut} kw={kwdut}
.ends fix_gamma

* RZ: Z HELD AT DC THROUGH A CHOKE, AC CURRENT INTO Z
.subckt fix_rz vdd ctl lvl=1
gib vdd ib ctl 0 {kdut*ibunit}
gibw vdd ibw ctl 0 {kwdut*ibunit}
vy y 0 {lvl}
vzdc zdc 0 {lvl}
lz zdc z 1e15
iz 0 z dc 0 ac 1
xdut y x z w ib ibw vdd 0 cccfa k={kdut} kw={kwdut}
.ends fix_rz

* RW: Z HELD, AC CURRENT INTO W
.subckt fix_rw vdd ctl lvl=1
gib vdd ib ctl 0 {kdut*ibunit}
gibw vdd ibw ctl 0 {kwdut*ibunit}
vy y 0 {lvl}
vz z 0 {lvl}
iw 0 w dc 0 ac 1
xdut y x z w ib ibw vdd 0 cccfa k={kdut} kw={kwdut}
.ends fix_rw

vdd vdd 0 {vdd}
vctl ctl 0 1
xrx vdd ctl fix_rx lvl={vcm}
xrxlo vdd ctl fix_rx lvl={vcm-window}
xrxhi vdd ctl fix_rx lvl={vcm+window}
xrxplo vdd ctl fix_rx lvl={vcm-portwindow}
xrxphi vdd ctl fix_rx lvl={vcm+portwindow}
xbeta vdd ctl fix_beta lvl={vcm}
xgamma vdd ctl fix_gamma lvl={vcm}
xrz vdd ctl fix_rz lvl={vcm}
xrzlo vdd ctl fix_rz lvl={vcm-window}
xrzhi vdd ctl fix_rz lvl={vcm+window}
xrw vdd ctl fix_rw lvl={vcm}

.csparam kdut={kdut}
.csparam ibunit={ibunit}
.csparam knee_ib_floor={knee_ib_floor}

.control
set num_threads=1
option method=gear reltol=1e-4

* LOCK EMULATION
* The lock holds Rx at its design value times the corner's rhigh over its
* typical value (29.725 kOhm for this replica at 27 C), so IB and the W1 bias
* are scaled here until the DUT's Rx lands there. The bias sources are
* controlled by v(ctl) and changed with alter: alterparam with reset left
* the PSP small-signal state stale in this ngspice.
op
let rhigh_ratio = v(rep)/1u/29.725e3
let rxtarget = 100e3/kdut*rhigh_ratio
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
  let rxnow = real(mag(v(xrx.x)))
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
echo "rhigh_ratio = $rhigh_ratio"
echo "ib_scale = $scale"

* DC LEVELS
op
let ib_ua = $scale*ibunit*kdut*1e6
echo "ib_ua = $&ib_ua"
let xy = (v(xbeta.x)-v(xbeta.y))*1000
let wz = (v(xgamma.w)-v(xgamma.z))*1000
let zy = xy - wz
echo "xy_offset_mv = $&xy"
echo "wz_shift_mv = $&wz"
echo "zy_shift_mv = $&zy"

* HEADROOM AT VCM AND AT THE WINDOW ENDS
* Drain room of the output pair (dp - X, X - dn) and of the follower sources (vdd - p1, n1), in V
let m2_room_v = v(xbeta.xdut.dp)-v(xbeta.x)
let m4_room_v = v(xbeta.x)-v(xbeta.xdut.dn)
let m3s_room_v = v(vdd)-v(xbeta.xdut.p1)
let m1s_room_v = v(xbeta.xdut.n1)
let mw3s_room_v = v(vdd)-v(xgamma.xdut.p1w)
let mw1s_room_v = v(xgamma.xdut.n1w)
let m2_room_hi_v = v(xrxhi.xdut.dp)-v(xrxhi.x)
let m4_room_lo_v = v(xrxlo.x)-v(xrxlo.xdut.dn)
let m3s_room_hi_v = v(vdd)-v(xrxhi.xdut.p1)
let m1s_room_lo_v = v(xrxlo.xdut.n1)
print m2_room_v m4_room_v m3s_room_v m1s_room_v mw3s_room_v mw1s_room_v
print m2_room_hi_v m4_room_lo_v m3s_room_hi_v m1s_room_lo_v

* SMALL SIGNAL
ac dec 20 10 1g
let rxv = mag(v(xrx.x))
let rxlo = mag(v(xrxlo.x))
let rxhi = mag(v(xrxhi.x))
let rxplo = mag(v(xrxplo.x))
let rxphi = mag(v(xrxphi.x))
let alphav = mag(i(v.xrx.vz))
let alphasigned = -real(i(v.xrx.vz))
let betav = mag(v(xbeta.x))
let gammav = mag(v(xgamma.w))
let rzv = mag(v(xrz.z))
let rzlo = mag(v(xrzlo.z))
let rzhi = mag(v(xrzhi.z))
let rwv = mag(v(xrw.w))
meas ac rx_ohm find rxv at=1k
meas ac rx_lo_ohm find rxlo at=1k
meas ac rx_hi_ohm find rxhi at=1k
meas ac rx_port_lo_ohm find rxplo at=1k
meas ac rx_port_hi_ohm find rxphi at=1k
* Positive alpha: Z sinks when X sinks, the sense the FDNR wiring assumes
meas ac alpha find alphasigned at=1k
meas ac beta find betav at=1k
meas ac gamma find gammav at=1k
meas ac rz_ohm find rzv at=10
meas ac rz_lo_ohm find rzlo at=10
meas ac rz_hi_ohm find rzhi at=10
meas ac rw_ohm find rwv at=1k
* Rx at the ends of the +-0.4 V port window, as the larger change from its value at vcm
let rx_lo_err = abs(rx_lo_ohm/rx_ohm - 1)
let rx_hi_err = abs(rx_hi_ohm/rx_ohm - 1)
let rx_window_err_pct = 100*rx_hi_err
if rx_lo_err > rx_hi_err
  let rx_window_err_pct = 100*rx_lo_err
end
echo "rx_window_err_pct = $&rx_window_err_pct"
* The same at the ends of the FDNR port window (vcm +- 0.25 V)
let rx_port_lo_err = abs(rx_port_lo_ohm/rx_ohm - 1)
let rx_port_hi_err = abs(rx_port_hi_ohm/rx_ohm - 1)
let rx_port_window_err_pct = 100*rx_port_hi_err
if rx_port_lo_err > rx_port_hi_err
  let rx_port_window_err_pct = 100*rx_port_lo_err
end
echo "rx_port_window_err_pct = $&rx_port_window_err_pct"
let alpha3 = abs(alpha)/sqrt(2)
let beta3 = beta/sqrt(2)
let gamma3 = gamma/sqrt(2)
meas ac f_alpha_hz when alphav=alpha3 fall=1
meas ac f_beta_hz when betav=beta3 fall=1
meas ac f_gamma_hz when gammav=gamma3 fall=1

* KNEE
* IB from the lock's own point up to 1.3 times the IB that code 0 asks (Rx 7.75 % below design, the DAC's end),
* and never below knee_ib_floor. Beta's largest drop below its value at the lock's point, and how fast Rx falls
* with IB at the top (the log slope, negated: 0.5 in strong inversion, near zero past a knee).
set refscale = $scale
set betaref = $&beta
let rxcode0 = $rxtarget*(1-0.0775)
set rxcode0 = $&rxcode0
set codescale = $scale
repeat 3
  ac lin 1 1k 1k
  let rxnow = real(mag(v(xrx.x)))
  let newscale = $codescale*(rxnow/$rxcode0)^(1/$slope)
  set codescale = $&newscale
  alter vctl dc = $codescale
end
let kneetop = 1.3*$codescale
if kneetop*ibunit*kdut < knee_ib_floor
  let kneetop = knee_ib_floor/(ibunit*kdut)
end
set kneetop = $&kneetop
let kneestep = ($kneetop/$refscale)^(1/6)
set kneestep = $&kneestep
set kneescale = $refscale
set kneedrop = 0
alter vctl dc = $refscale
ac lin 1 1k 1k
let rxnow = real(mag(v(xrx.x)))
set lastrx = $&rxnow
repeat 6
  let nextscale = $kneescale*$kneestep
  set kneescale = $&nextscale
  alter vctl dc = $kneescale
  ac lin 1 1k 1k
  let betanow = real(mag(v(xbeta.x)))
  let drop = (1-betanow/$betaref)*100
  if drop > $kneedrop
    set kneedrop = $&drop
  end
  let rxnow = real(mag(v(xrx.x)))
  let slopenow = ln(rxnow/$lastrx)/ln($kneestep)
  set kneeslope = $&slopenow
  set lastrx = $&rxnow
end
alter vctl dc = $refscale
let knee_ib_ref_ua = $refscale*ibunit*kdut*1e6
let knee_ib_code0_ua = $codescale*ibunit*kdut*1e6
let knee_ib_top_ua = $kneetop*ibunit*kdut*1e6
let knee_rx_fall = -$kneeslope
echo "knee_ib_ref_ua = $&knee_ib_ref_ua"
echo "knee_ib_code0_ua = $&knee_ib_code0_ua"
echo "knee_ib_top_ua = $&knee_ib_top_ua"
echo "knee_beta_drop_pct = $kneedrop"
echo "knee_rx_fall = $&knee_rx_fall"
.endc
.end
