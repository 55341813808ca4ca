outbuf cell bench: gain, THD, level shift, ADC acquisition
.include ../../cells/outbuf.spice

* SUPPLY AND BIAS
Vdd vdd 0 dc {vdd}
Vsense vdd vddb dc 0
Iiba vdd iba dc {4u*iref_scale}
Iibb vdd ibs dc {4u*iref_scale}
Vsib ibs ibb dc 0

* SIGNAL PATH
* The source is the filter's last node: R5 into CL. The amplitude is raised by the R5 CL loss at 2 kHz so that
* the buffer input carries 200 mVpp.
Vin srca 0 dc {0.45*vdd} ac 1 sin({0.45*vdd} {0.1*1.01477} 2k)
R5a srca ina 343.8k
CLa ina 0 39.79p
Xa ina outa iba vdd 0 outbuf
Cadca outa 0 2p
XCwa outa 0 cparasitic c=0.1p

* ACQUISITION
* A second buffer with a DC input. Two ADC sampling capacitors, one left at 0 V and one at vdd by the previous
* channel, each connected to the output in turn through a transmission gate.
Vinb srcb 0 dc {0.45*vdd}
R5b srcb inb 343.8k
CLb inb 0 39.79p
Xb inb outb ibb vddb 0 outbuf
XCwb outb 0 cparasitic c=0.1p
XNlo outb glo clo 0 sg13_hv_nmos w=4u l=0.45u
XPlo outb glob clo vdd sg13_hv_pmos w=8u l=0.4u
Clo clo 0 2p
XNhi outb ghi chi 0 sg13_hv_nmos w=4u l=0.45u
XPhi outb ghib chi vdd sg13_hv_pmos w=8u l=0.4u
Chi chi 0 2p
* Each capacitor stays on for 60 us: the level it is judged against is the mean of the last 12 us, which must
* itself stay within 0.1 mV, because the gate kick on the R5 CL source recovers with a 13.7 us time constant.
Vglo glo 0 pwl(0 0 1u 0 1.002u {vdd} 61u {vdd} 61.002u 0)
Vglob glob 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 61u 0 61.002u {vdd})
Vghi ghi 0 pwl(0 0 65u 0 65.002u {vdd} 125u {vdd} 125.002u 0)
Vghib ghib 0 pwl(0 {vdd} 65u {vdd} 65.002u 0 125u 0 125.002u {vdd})
.ic v(clo)=0 v(chi)={vdd}

.control
set num_threads=1
save v(vdd) v(srca) v(ina) v(outa) v(inb) v(outb) v(ibb) i(vsense) i(vsib)

* SMALL-SIGNAL GAIN AT 2 KHZ
op
let vlow = v(srca) - 0.3
let vhigh = v(srca) + 0.3
set vlow = "$&vlow"
set vhigh = "$&vhigh"
ac lin 1 2k 2k
let gain = vm(outa)/vm(ina)
echo "gain = $&gain"

* GAIN AT THE ENDS OF THE PORT WINDOW
alter vin dc = $vlow
op
ac lin 1 2k 2k
let gain_low = vm(outa)/vm(ina)
echo "gain_low = $&gain_low"
alter vin dc = $vhigh
op
let headroom_high_v = v(vdd) - v(outa)
echo "in_high_v = $&v(ina)"
echo "headroom_high_v = $&headroom_high_v"
ac lin 1 2k 2k
let gain_high = vm(outa)/vm(ina)
echo "gain_high = $&gain_high"

* ACQUISITION
tran 0.5n 126u 0 1n
meas tran final_lo avg v(outb) from=49u to=61u
meas tran final_hi avg v(outb) from=113u to=125u
meas tran tail_lo_max max v(outb) from=49u to=61u
meas tran tail_lo_min min v(outb) from=49u to=61u
meas tran tail_hi_max max v(outb) from=113u to=125u
meas tran tail_hi_min min v(outb) from=113u to=125u
let tail_lo_mv = 1e3*(tail_lo_max - tail_lo_min)
let tail_hi_mv = 1e3*(tail_hi_max - tail_hi_min)
echo "acq_tail_low_mv = $&tail_lo_mv"
echo "acq_tail_high_mv = $&tail_hi_mv"
if tail_lo_mv > 0.1
  echo "Error: out still moves more than 0.1 mV at the end of the low acquisition record"
end
if tail_hi_mv > 0.1
  echo "Error: out still moves more than 0.1 mV at the end of the high acquisition record"
end
let err_lo = abs(v(outb) - final_lo)
let err_hi = abs(v(outb) - final_hi)
meas tran t_lo when err_lo=0.5m fall=last from=1u to=61u
meas tran t_hi when err_hi=0.5m fall=last from=65u to=125u
meas tran dip_v min v(outb) from=1u to=2u
meas tran peak_v max v(outb) from=65u to=66u
let acq_ns_low = 1e9*(t_lo - 1.001u)
let acq_ns_high = 1e9*(t_hi - 65.001u)
echo "acq_ns_low = $&acq_ns_low"
echo "acq_ns_high = $&acq_ns_high"

* THD, LEVEL AND CURRENT
* Level and current come from the idle second buffer, long after its acquisitions.
tran 0.2u 1.5m 0 0.2u
let shift = v(outb) - v(inb)
meas tran shift_v avg shift from=1.4m to=1.5m
meas tran idd_a avg i(vsense) from=1.4m to=1.5m
meas tran ib_a avg i(vsib) from=1.4m to=1.5m
meas tran ib_pin_v avg v(ibb) from=1.4m to=1.5m
let shift_mv = 1e3*shift_v
let idd_ua = 1e6*idd_a
let ib_ua = 1e6*ib_a
echo "shift_mv = $&shift_mv"
echo "idd_ua = $&idd_ua"
echo "ib_ua = $&ib_ua"
wrdata outbuf_tran.dat v(outa)
setcs root = "$ROOT"
shell env PYTHONPATH=$root python3 -m meas.thd --tran outbuf_tran.dat --f0 2000 --periods 2
.endc
.end
