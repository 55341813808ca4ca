fdnr cell bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/cccfa.spice
.include ../../cells/fdnr2.spice
.include ../../cells/fdnr4.spice
.include fdnr_circuit.inc

* KICK: PORT HELD 50 MV OFF BY A CURRENT THAT IS RELEASED AT 0.1 MS
* The kicked and quiet copies draw their own mismatch, so their difference
* holds their offsets too: the decay flags mean something only without it.
xk2 k2 vcm vdd ctl fix_fdnr2
rk2 k2 vcm {rbleed}
ck2 k2 0 {cport}
ik2 0 k2 pwl(0 {kick} 100u {kick} 101u 0)
xq2 q2 vcm vdd ctl fix_fdnr2
rq2 q2 vcm {rbleed}
cq2 q2 0 {cport}
xk4 k4 vcm vdd ctl fix_fdnr4
rk4 k4 vcm {rbleed}
ck4 k4 0 {cport}
ik4 0 k4 pwl(0 {kick} 100u {kick} 101u 0)
xq4 q4 vcm vdd ctl fix_fdnr4
rq4 q4 vcm {rbleed}
cq4 q4 0 {cport}

.control
set num_threads=1
option method=gear reltol=1e-4

* The first pass (0) runs at the corner's own temperature and gives every figure
* but the drift. The passes at -40 and 85 C measure D again for the drift of
* the gain product.
foreach pass 0 -40 85
if $pass ne 0
  option temp=$pass
  alter vctl dc = 1
end

.include fdnr_zin.inc

if $pass eq 0
.include fdnr_window.inc

* KICK INTO 10 MOHM // 80 PF
tran 2u 5m
let dev2 = (v(k2)-v(q2))*1000
let dev4 = (v(k4)-v(q4))*1000
meas tran fdnr2_kick_mv find dev2 at=99u
meas tran fdnr4_kick_mv find dev4 at=99u
meas tran fdnr2_dev_end_mv find dev2 at=5m
meas tran fdnr4_dev_end_mv find dev4 at=5m
let adev2 = abs(dev2)
let adev4 = abs(dev4)
meas tran fdnr2_dev_max_mv max adev2 from=101u to=5m
meas tran fdnr4_dev_max_mv max adev4 from=101u to=5m
let fdnr2_decay_ok = (abs(fdnr2_dev_end_mv) lt 0.1*abs(fdnr2_kick_mv)) and (fdnr2_dev_max_mv lt 2*abs(fdnr2_kick_mv))
let fdnr4_decay_ok = (abs(fdnr4_dev_end_mv) lt 0.1*abs(fdnr4_kick_mv)) and (fdnr4_dev_max_mv lt 2*abs(fdnr4_kick_mv))
print fdnr2_decay_ok fdnr4_decay_ok
end
end
.endc
.end
