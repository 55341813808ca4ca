isowell follower gain, drawn stack against the same stack on the substrate
.lib cornerMOShv.lib mos_tt
.param ibias=2u
.param vgate={0.5*vdd}
.option method=gear reltol=1e-4

vsup vdd 0 {vdd}
vg g 0 dc {vgate} ac 1

* DRAWN STACK, BULK ON ITS LOWER SOURCE
xdut vdd g s vdd 0 isowell
is s 0 {ibias}

* REFERENCE, BULK ON THE SUBSTRATE AS IN CCCFA
xrefa vdd g mid 0 sg13_hv_nmos w=2u l=3u ng=2
xrefb mid g sref 0 sg13_hv_nmos w=2u l=3u ng=2
isref sref 0 {ibias}

.control
set num_threads=1
op
print v(s) v(sref)
ac lin 1 1k 1k
let gain_iso = mag(v(s))
let gain_sub = mag(v(sref))
print gain_iso gain_sub
.endc
.end
