idac5 cell bench: transfer over all 32 codes
.include ../../cells/idac5.spice

.param b4=0 b3=0 b2=0 b1=0 b0=0

* SUPPLY AND INPUT
vdd vdd 0 {vdd}
vss vss 0 0
* half a tracking unit, 0.35 uA at tt as the bias block delivers it
iin vdd ib {0.35u*iref_scale}

* CODE LEVELS, 1 kOhm driver each
vc4 c4s 0 {b4*vdd}
vc3 c3s 0 {b3*vdd}
vc2 c2s 0 {b2*vdd}
vc1 c1s 0 {b1*vdd}
vc0 c0s 0 {b0*vdd}
rc4 c4s code4 1k
rc3 c3s code3 1k
rc2 c2s code2 1k
rc1 c1s code1 1k
rc0 c0s code0 1k

* LOAD
* The lock's summing node sits near 2.4 V, driven here through 1 kOhm
vload load 0 2.4
rload load out 1k

xdut out ib code4 code3 code2 code1 code0 vdd vss idac5

.control
set num_threads=1
let idac = vector(32)
let k = 0
while k < 32
  let q = k
  let d4 = floor(q/16)
  let q = q - 16*d4
  let d3 = floor(q/8)
  let q = q - 8*d3
  let d2 = floor(q/4)
  let q = q - 4*d2
  let d1 = floor(q/2)
  let d0 = q - 2*d1
  alterparam b4 = $&d4
  alterparam b3 = $&d3
  alterparam b2 = $&d2
  alterparam b1 = $&d1
  alterparam b0 = $&d0
  reset
  op
  let idac[k] = -i(vload)
  let k = k + 1
end

* FIGURES
let imid = (idac[0] + idac[31])/2
let lsb = (idac[31] - idac[0])/31
let idac_lsb_pct = 100*lsb/imid
let span_pct = 100*(idac[31] - idac[0])/(idac[31] + idac[0])
let dnl_max_lsb = 0
let inl_max_lsb = 0
let monotonic = 1
let k = 1
while k < 32
  let dnl = (idac[k] - idac[k-1])/lsb - 1
  let inl = (idac[k] - idac[0] - k*lsb)/lsb
  if abs(dnl) > dnl_max_lsb
    let dnl_max_lsb = abs(dnl)
  end
  if abs(inl) > inl_max_lsb
    let inl_max_lsb = abs(inl)
  end
  if idac[k] <= idac[k-1]
    let monotonic = 0
  end
  let k = k + 1
end
let idac0_ua = idac[0]*1e6
let idac31_ua = idac[31]*1e6
let idac_mid_ua = imid*1e6
echo "idac_lsb_pct = $&idac_lsb_pct"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "monotonic = $&monotonic"
echo "span_pct = $&span_pct"
echo "idac0_ua = $&idac0_ua"
echo "idac31_ua = $&idac31_ua"
echo "idac_mid_ua = $&idac_mid_ua"
.endc
.end
