.param iref_scale=1 vdd=3.3

* SUPPLY, REFERENCE, VCM
* Sources hold their value from t = 0, because the operating point falls back to a transient op. A start-up
* record alters their pwl to a ramp from zero.
vdd vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd})
iref 0 iref dc {5u*iref_scale} pwl(0 {5u*iref_scale} 10u {5u*iref_scale})
riref iref 0 10meg
ciref iref 0 1p
vcms vcms 0 dc {0.45*vdd} pwl(0 {0.45*vdd} 10u {0.45*vdd})
rvcm vcms vcm 1k

* CODE PINS
* Set by bits.inc from the control variable code before the first op.
vc4 c4s 0 0
vc3 c3s 0 0
vc2 c2s 0 0
vc1 c1s 0 0
vc0 c0s 0 0
rc4 c4s code4 1k
rc3 c3s code3 1k
rc2 c2s code2 1k
rc1 c1s code1 1k
rc0 c0s code0 1k

* LOCK, DAC AND BIAS
xb iref vgl ibmab ibmbb ib1_2 ib2_2 ibw1_2 ibw2_2 ib1_4 ib2_4 ibw1_4 ibw2_4 ibvcm ibout ibea ibtb ibdac vdd 0 bias
xd idacd ibdac code4 code3 code2 code1 code0 vdd 0 idac5
xl vcm idac ibea ibt ibma ibmb vgl vdd 0 rxlock
vpd idac idacd 0
vpt ibtb ibt 0
vpa ibmab ibma 0
vpb ibmbb ibmb 0

* BIAS LOADS
* NMOS diodes as the receiving cells build them (cccfa: 4 um x k, or x kw, by 2 um)
xn1 ib1_2 ib1_2 0 0 sg13_hv_nmos w=10.72u l=2u
xn2 ib2_2 ib2_2 0 0 sg13_hv_nmos w=7.2u l=2u
xn3 ibw1_2 ibw1_2 0 0 sg13_hv_nmos w=9u l=2u
xn4 ibw2_2 ibw2_2 0 0 sg13_hv_nmos w=2u l=2u
xn5 ib1_4 ib1_4 0 0 sg13_hv_nmos w=3.84u l=2u
xn6 ib2_4 ib2_4 0 0 sg13_hv_nmos w=7.2u l=2u
xn7 ibw1_4 ibw1_4 0 0 sg13_hv_nmos w=9u l=2u
xn8 ibw2_4 ibw2_4 0 0 sg13_hv_nmos w=2u l=2u
xn9 ibvcm ibvcm 0 0 sg13_hv_nmos w=4u l=4u
xn10 ibout ibout 0 0 sg13_hv_nmos w=4u l=2u
