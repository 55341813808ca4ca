vcm cell bench: level, output impedance, loop margin, start-up
.include ../../cells/vcm.spice

* SUPPLY RAMP AND BIAS
* The supply and the bias current ramp together over 10 us, as the bias block would deliver them.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vsense vdd vdd_dut dc 0
Iib vdd ibs dc {1u*iref_scale} pwl(0 0 10u {1u*iref_scale})
Vsib ibs ib dc 0
* The loop is opened at the cell's own sense pin. Vinj drives the follower's inverting input, a gate.
Xdut vcm vcms ib vdd_dut 0 vcm
Vinj vcms vcm dc 0 ac 0

* LOAD
* FDNR Y2 and lock master gates with wiring, the bleeder RbL to the low end of the port window, and the pin
* load that the datasheet allows (0 to 10 pF), here at its top end.
XCg vcm 0 cparasitic c=1p
RbL vcm nport 21.24Meg
Vport nport 0 dc {0.45*vdd-0.3}
Cpin vcm 0 10p
Iprobe 0 vcm dc 0 ac 1

.control
set num_threads=1
save v(vdd) v(xdut.tap) v(vcm) v(vcms) v(ib) i(vsense) i(vsib)

* OUTPUT IMPEDANCE
op
ac dec 40 10 1g
meas ac zout_ohm find vm(vcm) at=1k
echo "zout_ohm = $&zout_ohm"

* LOOP, PIN LOAD 10 PF THEN NONE
alter iprobe acmag = 0
alter vinj acmag = 1
ac dec 40 10 1g
let tloop = -v(vcm)/v(vcms)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
let pm_10p_deg = 180 + ph_ugf
let dc_loop_db = tdb[0]
echo "pm_10p_deg = $&pm_10p_deg"
echo "loop_gain_db = $&dc_loop_db"
alter cpin = 1e-18
ac dec 40 10 1g
let tloop = -v(vcm)/v(vcms)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
let pm_0p_deg = 180 + ph_ugf
let ugf_mhz = 1e-6*ugf_hz
echo "pm_0p_deg = $&pm_0p_deg"
echo "ugf_mhz = $&ugf_mhz"
alter cpin = 10p

* START-UP
tran 0.2u 1.5m
meas tran vcm_v avg v(vcm) from=1.4m to=1.5m
meas tran idd_a avg i(vsense) from=1.4m to=1.5m
meas tran ib_a avg i(vsib) from=1.4m to=1.5m
meas tran vdd_v avg v(vdd) from=1.4m to=1.5m
meas tran tap_v avg v(xdut.tap) from=1.4m to=1.5m
meas tran ib_pin_v avg v(ib) from=1.4m to=1.5m
let offset_mv = 1e3*(vcm_v - tap_v)
let vcm_ratio = vcm_v/vdd_v
let idd_ua = 1e6*idd_a
let ib_ua = 1e6*ib_a
let itot_ua = idd_ua + ib_ua
let err = abs(v(vcm) - vcm_v)
meas tran settle_s when err=1m fall=last
let settle_us = 1e6*settle_s
echo "vcm_v = $&vcm_v"
echo "vcm_ratio = $&vcm_ratio"
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "ib_ua = $&ib_ua"
echo "itot_ua = $&itot_ua"
echo "settle_us = $&settle_us"
.endc
.end
