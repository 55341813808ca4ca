rxlock cell bench: lock error, twin offset, locked IB, loop gain and start-up
.include ../../cells/cccfa.spice
.include ../../cells/rxlock.spice
.include ../../cells/idac5.spice
.include ../../cells/bias.spice

* SUPPLIES
* One source a block for its own current. They hold their value from t = 0, because the operating point falls
* back to a transient op that reads every source at t = 0; the start-up record alters them to a 10 us ramp.
vddb vddb 0 dc {vdd} pwl(0 {vdd} 10u {vdd})
vddl vddl 0 dc {vdd} pwl(0 {vdd} 10u {vdd})
vddd vddd 0 dc {vdd} pwl(0 {vdd} 10u {vdd})

* REFERENCE CURRENT AND VCM
iref 0 iref {5u*iref_scale}
rref iref 0 10meg
cref iref 0 1p
vcms vcms 0 dc {0.45*vdd} pwl(0 {0.45*vdd} 10u {0.45*vdd})
rvcm vcms vcm 1k

* TRIM CODE 16 (MID-SCALE)
vc4 c4s 0 dc {vdd} pwl(0 {vdd} 10u {vdd})
rc4 c4s code4 1k
rc3 code3 0 1k
rc2 code2 0 1k
rc1 code1 0 1k
rc0 code0 0 1k

* LOCK, DAC AND BIAS
* vinj and iinj break the loop at the lock's gate for the double-injection loop gain
xb iref vgl ibmab ibmbb ib1_2 ib2_2 ibw1_2 ibw2_2 ib1_4 ib2_4 ibw1_4 ibw2_4 ibvcm ibout ibea ibtb ibdac vddb 0 bias
xd idacd ibdac code4 code3 code2 code1 code0 vddd 0 idac5
xl vcm idac ibea ibt ibma ibmb vglx vddl 0 rxlock
vinj vgl vglx dc 0 ac 1
iinj 0 vgl dc 0 ac 0
vpd idac idacd 0
vpt ibtb ibt 0
vpa ibmab ibma 0
vpb ibmbb ibmb 0

* FDNR, VCM AND OUTBUF BIAS LOADS
* NMOS diodes as the receiving cells build them (cccfa: 4 um x k, or x kw, by 2 um)
xn1 ib1_2 ib1_2 0 0 sg13_hv_nmos w=10.72u l=2u            ; k = 2.68
xn2 ib2_2 ib2_2 0 0 sg13_hv_nmos w=7.2u l=2u              ; k = 1.8
xn3 ibw1_2 ibw1_2 0 0 sg13_hv_nmos w=9u l=2u              ; kw = 2.25
xn4 ibw2_2 ibw2_2 0 0 sg13_hv_nmos w=2u l=2u              ; kw = 0.5
xn5 ib1_4 ib1_4 0 0 sg13_hv_nmos w=3.84u l=2u             ; k = 0.9603
xn6 ib2_4 ib2_4 0 0 sg13_hv_nmos w=7.2u l=2u              ; k = 1.8
xn7 ibw1_4 ibw1_4 0 0 sg13_hv_nmos w=9u l=2u              ; kw = 2.25
xn8 ibw2_4 ibw2_4 0 0 sg13_hv_nmos w=2u l=2u              ; kw = 0.5
xn9 ibvcm ibvcm 0 0 sg13_hv_nmos w=4u l=4u                ; vcm follower diode
xn10 ibout ibout 0 0 sg13_hv_nmos w=4u l=2u               ; outbuf diode

* R_LOCK REPLICA
* One mismatch-free R1 segment; R_lock = Rs/2 = segment x (8/4)/2
irep 0 rrep dc 1u
xrrep rrep 0 0 rhigh w=1u l=66.76u mm_ok=0

.option abstol=1e-13 trtol=1 rshunt=1e12
* The lock's Newton operating point does not converge; optran (signoff/venladder.toml) replaces it with a
* 1 ms transient op, and op_tran_dvd_uv compares that with the end of the start-up record. The start-up
* transient needs the tighter abstol and trtol and a 0.2 us step limit, or it stops on 'timestep too small'.

.control
set num_threads=1

* OPERATING POINT
op
let vd = v(xl.xp) - v(xl.xm)
let rlock = v(rrep)/1u
let idac_ua = i(vpd)*1e6
let itest_ua = i(vpt)*1e6
let lock_err_pct = 100*(vd/(v(xl.s1) - v(idac)) - 1)
let rx_kohm = vd/(2*i(vpt))/1e3
let rx_law_err_pct = 100*(vd/(rlock*(i(vpt) + i(vpd))) - 1)
let twin_diff_mv = 1e3*vd
let su_v = v(xl.su)
let twin_offset_mv = 1e3*(v(xl.xp) + v(xl.xm) - 2*v(vcm))
let ibl_ua = 0.5e6*(i(vpa) + i(vpb))
let vgl_v = v(vgl)
let supply = v(vddl)
let railed = 0
if v(vgl) < 0.2
  let railed = 1
end
if v(vgl) > v(vddl) - 0.2
  let railed = 1
end
let idd_bias_ua = -1e6*i(vddb)
let idd_lock_ua = -1e6*i(vddl)
let idd_dac_ua = -1e6*i(vddd)
let idd_ua = idd_bias_ua + idd_lock_ua + idd_dac_ua
set opplot = $curplot
echo "lock_err_pct = $&lock_err_pct"
echo "rx_law_err_pct = $&rx_law_err_pct"
echo "railed = $&railed"
echo "ibl_ua = $&ibl_ua"
echo "twin_diff_mv = $&twin_diff_mv"
echo "twin_offset_mv = $&twin_offset_mv"
echo "rx_kohm = $&rx_kohm"
echo "idac_ua = $&idac_ua"
echo "itest_ua = $&itest_ua"
echo "vgl_v = $&vgl_v"
echo "su_v = $&su_v"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_lock_ua = $&idd_lock_ua"
echo "idd_dac_ua = $&idd_dac_ua"
echo "idd_ua = $&idd_ua"

* LOOP GAIN
* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2); x is the lock's side, y the bias side
ac dec 20 1 100meg
let tv = -v(vglx)/v(vgl)
set acv = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 100meg
let ix = i(vinj)
let ti = ix/(1 - ix)
let tvv = {$acv}.tv
let tl = (tvv*ti - 1)/(tvv + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
let loop_dc_db = db(tmag[0])
meas ac ugf_hz when tmag=1 fall=1
meas ac ph_ugf_deg find tph at=ugf_hz
let ugf_khz = ugf_hz/1e3
let pm_deg = 180 + ph_ugf_deg
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "loop_dc_db = $&loop_dc_db"

* START-UP FROM A SUPPLY RAMP
let vsup = {$opplot}.supply
let vmid = 0.45*vsup
alter @vddb[pwl] = [ 0 0 10u $&vsup ]
alter @vddl[pwl] = [ 0 0 10u $&vsup ]
alter @vddd[pwl] = [ 0 0 10u $&vsup ]
alter @vc4[pwl] = [ 0 0 10u $&vsup ]
alter @vcms[pwl] = [ 0 0 10u $&vmid ]
tran 0.5u 600u 0 0.2u
let vglt = v(vgl)
let np = length(vglt)
let vglend = vglt[np-1]
let k = np - 1
while k > 0
  if abs(vglt[k] - vglend) > 5m
    break
  end
  let k = k - 1
end
let startup_us = time[k]*1e6
let vdt = v(xl.xp) - v(xl.xm)
let vd_op = {$opplot}.vd
let op_tran_dvd_uv = 1e6*(vd_op - vdt[np-1])
let vdd_end = v(vddl)[np-1]
echo "startup_us = $&startup_us"
echo "op_tran_dvd_uv = $&op_tran_dvd_uv"
echo "vdd_end = $&vdd_end"
.endc
.end
