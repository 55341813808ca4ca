.subckt rxmaster y x ib vdd vss mm=1

* UNIT DEVICES
* Units of the k = 1 slave in cells/cccfa.spice, which stacks two of them for each loop, follower and bias
* device. A master device is par units in parallel as fingers and 2 par in series. It keeps the W/L and current
* of the slave at par^2 times the area. Update these lines whenever the slave units change.
.param par=7 unit_ng=2 pf_ng=4
.param nb_w=8u nb_l=2u pb_w=16u pb_l=2u
.param m1_w=2u m3_w=13.8u m2_w=2u m4_w=13.8u mf_l=3u
* Smallest p-well around each array
.param well_n1=50u well_x=42u

* BIAS FROM IB
* IB diode
xmbn1 ib ib mbn1 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbn2 mbn1 ib mbn2 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbn3 mbn2 ib mbn3 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbn4 mbn3 ib mbn4 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbn5 mbn4 ib mbn5 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbn6 mbn5 ib mbn6 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbn7 mbn6 ib mbn7 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbn8 mbn7 ib mbn8 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbn9 mbn8 ib mbn9 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbn10 mbn9 ib mbn10 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbn11 mbn10 ib mbn11 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbn12 mbn11 ib mbn12 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbn13 mbn12 ib mbn13 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbn14 mbn13 ib vss vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
* Mirror to pb
xmbq1 pb ib mbq1 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbq2 mbq1 ib mbq2 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbq3 mbq2 ib mbq3 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbq4 mbq3 ib mbq4 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbq5 mbq4 ib mbq5 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbq6 mbq5 ib mbq6 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbq7 mbq6 ib mbq7 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbq8 mbq7 ib mbq8 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbq9 mbq8 ib mbq9 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbq10 mbq9 ib mbq10 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbq11 mbq10 ib mbq11 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbq12 mbq11 ib mbq12 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbq13 mbq12 ib mbq13 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xmbq14 mbq13 ib vss vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
* pb diode
xmbp1 pb pb mbp1 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xmbp2 mbp1 pb mbp2 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xmbp3 mbp2 pb mbp3 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xmbp4 mbp3 pb mbp4 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xmbp5 mbp4 pb mbp5 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xmbp6 mbp5 pb mbp6 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xmbp7 mbp6 pb mbp7 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xmbp8 mbp7 pb mbp8 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xmbp9 mbp8 pb mbp9 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xmbp10 mbp9 pb mbp10 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xmbp11 mbp10 pb mbp11 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xmbp12 mbp11 pb mbp12 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xmbp13 mbp12 pb mbp13 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xmbp14 mbp13 pb vdd vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}

* INPUT FOLLOWERS
* M1, isolated p-well at n1
xm11 vdd y m11 n1 sg13_hv_nmos w={par*m1_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm12 m11 y m12 n1 sg13_hv_nmos w={par*m1_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm13 m12 y m13 n1 sg13_hv_nmos w={par*m1_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm14 m13 y m14 n1 sg13_hv_nmos w={par*m1_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm15 m14 y m15 n1 sg13_hv_nmos w={par*m1_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm16 m15 y m16 n1 sg13_hv_nmos w={par*m1_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm17 m16 y m17 n1 sg13_hv_nmos w={par*m1_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm18 m17 y m18 n1 sg13_hv_nmos w={par*m1_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm19 m18 y m19 n1 sg13_hv_nmos w={par*m1_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm110 m19 y m110 n1 sg13_hv_nmos w={par*m1_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm111 m110 y m111 n1 sg13_hv_nmos w={par*m1_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm112 m111 y m112 n1 sg13_hv_nmos w={par*m1_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm113 m112 y m113 n1 sg13_hv_nmos w={par*m1_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm114 m113 y n1 n1 sg13_hv_nmos w={par*m1_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
* M1 sink
xm1s1 n1 ib m1s1 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xm1s2 m1s1 ib m1s2 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xm1s3 m1s2 ib m1s3 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xm1s4 m1s3 ib m1s4 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xm1s5 m1s4 ib m1s5 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xm1s6 m1s5 ib m1s6 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xm1s7 m1s6 ib m1s7 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xm1s8 m1s7 ib m1s8 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xm1s9 m1s8 ib m1s9 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xm1s10 m1s9 ib m1s10 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xm1s11 m1s10 ib m1s11 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xm1s12 m1s11 ib m1s12 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xm1s13 m1s12 ib m1s13 vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
xm1s14 m1s13 ib vss vss sg13_hv_nmos w={par*nb_w} l={nb_l} ng={par*unit_ng} mm_ok={mm}
* M3 PMOS follower
xm31 vss y m31 p1 sg13_hv_pmos w={par*m3_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm32 m31 y m32 p1 sg13_hv_pmos w={par*m3_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm33 m32 y m33 p1 sg13_hv_pmos w={par*m3_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm34 m33 y m34 p1 sg13_hv_pmos w={par*m3_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm35 m34 y m35 p1 sg13_hv_pmos w={par*m3_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm36 m35 y m36 p1 sg13_hv_pmos w={par*m3_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm37 m36 y m37 p1 sg13_hv_pmos w={par*m3_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm38 m37 y m38 p1 sg13_hv_pmos w={par*m3_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm39 m38 y m39 p1 sg13_hv_pmos w={par*m3_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm310 m39 y m310 p1 sg13_hv_pmos w={par*m3_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm311 m310 y m311 p1 sg13_hv_pmos w={par*m3_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm312 m311 y m312 p1 sg13_hv_pmos w={par*m3_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm313 m312 y m313 p1 sg13_hv_pmos w={par*m3_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm314 m313 y p1 p1 sg13_hv_pmos w={par*m3_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
* M3 source
xm3s1 p1 pb m3s1 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xm3s2 m3s1 pb m3s2 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xm3s3 m3s2 pb m3s3 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xm3s4 m3s3 pb m3s4 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xm3s5 m3s4 pb m3s5 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xm3s6 m3s5 pb m3s6 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xm3s7 m3s6 pb m3s7 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xm3s8 m3s7 pb m3s8 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xm3s9 m3s8 pb m3s9 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xm3s10 m3s9 pb m3s10 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xm3s11 m3s10 pb m3s11 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xm3s12 m3s11 pb m3s12 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xm3s13 m3s12 pb m3s13 vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
xm3s14 m3s13 pb vdd vdd sg13_hv_pmos w={par*pb_w} l={pb_l} ng={par*unit_ng} mm_ok={mm}
* The isolbox pins are the p-well, the NWell ring at vdd and the substrate (S, I, Bn), in the order the PDK
* LVS extracts them. The 0.97 fF/um2 junction sits between the first two.
xwn1 n1 vdd vss isolbox w={well_n1} l={well_n1}

* OUTPUT PAIR AT X
* M2, isolated p-well at X
xm21 dp p1 m21 x sg13_hv_nmos w={par*m2_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm22 m21 p1 m22 x sg13_hv_nmos w={par*m2_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm23 m22 p1 m23 x sg13_hv_nmos w={par*m2_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm24 m23 p1 m24 x sg13_hv_nmos w={par*m2_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm25 m24 p1 m25 x sg13_hv_nmos w={par*m2_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm26 m25 p1 m26 x sg13_hv_nmos w={par*m2_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm27 m26 p1 m27 x sg13_hv_nmos w={par*m2_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm28 m27 p1 m28 x sg13_hv_nmos w={par*m2_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm29 m28 p1 m29 x sg13_hv_nmos w={par*m2_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm210 m29 p1 m210 x sg13_hv_nmos w={par*m2_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm211 m210 p1 m211 x sg13_hv_nmos w={par*m2_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm212 m211 p1 m212 x sg13_hv_nmos w={par*m2_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm213 m212 p1 m213 x sg13_hv_nmos w={par*m2_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
xm214 m213 p1 x x sg13_hv_nmos w={par*m2_w} l={mf_l} ng={par*unit_ng} mm_ok={mm}
* M4
xm41 dn n1 m41 x sg13_hv_pmos w={par*m4_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm42 m41 n1 m42 x sg13_hv_pmos w={par*m4_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm43 m42 n1 m43 x sg13_hv_pmos w={par*m4_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm44 m43 n1 m44 x sg13_hv_pmos w={par*m4_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm45 m44 n1 m45 x sg13_hv_pmos w={par*m4_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm46 m45 n1 m46 x sg13_hv_pmos w={par*m4_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm47 m46 n1 m47 x sg13_hv_pmos w={par*m4_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm48 m47 n1 m48 x sg13_hv_pmos w={par*m4_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm49 m48 n1 m49 x sg13_hv_pmos w={par*m4_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm410 m49 n1 m410 x sg13_hv_pmos w={par*m4_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm411 m410 n1 m411 x sg13_hv_pmos w={par*m4_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm412 m411 n1 m412 x sg13_hv_pmos w={par*m4_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm413 m412 n1 m413 x sg13_hv_pmos w={par*m4_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
xm414 m413 n1 x x sg13_hv_pmos w={par*m4_w} l={mf_l} ng={par*pf_ng} mm_ok={mm}
* P-well of M2
xwx x vdd vss isolbox w={well_x} l={well_x}

* MIRROR INPUTS
* Input sides of the slave mirrors at k = 1 and lz = 32. They only set the M2 and M4 drains.
xmpci dp vcp api vdd sg13_hv_pmos w=4u l=1u mm_ok={mm}
xmpia api dp spi vdd sg13_hv_pmos w=8u l=8u mm_ok={mm}
xmpib spi dp vdd vdd sg13_hv_pmos w=8u l=8u mm_ok={mm}
xmnci dn vcn ani vss sg13_hv_nmos w=2u l=1u mm_ok={mm}
xmnia ani dn sni1 vss sg13_hv_nmos w=16u l=8u ng=2 mm_ok={mm}
xmnib sni1 dn sni2 vss sg13_hv_nmos w=16u l=8u ng=2 mm_ok={mm}
xmnic sni2 dn sni3 vss sg13_hv_nmos w=16u l=8u ng=2 mm_ok={mm}
xmnid sni3 dn vss vss sg13_hv_nmos w=16u l=8u ng=2 mm_ok={mm}

* CASCODE BIAS AT A QUARTER OF IB
xmcns vcn pb vdd vdd sg13_hv_pmos w=2u l=2u mm_ok={mm}
xmcna vcn vcn scn1 vss sg13_hv_nmos w=0.6u l=10u mm_ok={mm}
xmcnb scn1 vcn scn2 vss sg13_hv_nmos w=0.6u l=10u mm_ok={mm}
xmcnc scn2 vcn scn3 vss sg13_hv_nmos w=0.6u l=10u mm_ok={mm}
xmcnd scn3 vcn vss vss sg13_hv_nmos w=0.6u l=10u mm_ok={mm}
xmcps vcp ib vss vss sg13_hv_nmos w=1u l=2u mm_ok={mm}
xmcpa vcp vcp scp vdd sg13_hv_pmos w=0.6u l=8u mm_ok={mm}
xmcpb scp vcp vdd vdd sg13_hv_pmos w=0.6u l=8u mm_ok={mm}
.ends rxmaster

.subckt rxlock vcm idac ibea ibt ibma ibmb vgl vdd vss

* TWIN MASTERS
* Both Y pins at vcm. I_test equals IB and flows into X of master A and out of X of master B.
* V(xp) - V(xm) is then 2 IB Rx, free of the common X-Y shift.
xma vcm xp ibma vdd vss rxmaster
xmb vcm xm ibmb vdd vss rxmaster

* TEST CURRENTS AND SOURCE CURRENT
* ibt is one tracking unit. The NMOS diode and the -I_test sink set I_test of master B. The +I_test source
* and I_src share the PMOS diode, so the turn-around pair scales both together.
* I_src is 1.0385 units, the DAC current at mid-range. I_src - I_dac then stays within +-0.155 IB over the
* codes, and the amplifier pair keeps its current at all IB up to the limit.
xmtda ibt ibt mtd1 vss sg13_hv_nmos w=13.4u l=10u ng=2        ; input diode, Vov 0.3 V at 0.69 uA
xmtdb mtd1 ibt mtd2 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtdc mtd2 ibt mtd3 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtdd mtd3 ibt mtd4 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtde mtd4 ibt mtd5 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtdf mtd5 ibt mtd6 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtdg mtd6 ibt mtd7 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtdh mtd7 ibt mtd8 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtdi mtd8 ibt mtd9 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtdj mtd9 ibt vss vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtsa xm ibt mts1 vss sg13_hv_nmos w=13.4u l=10u ng=2         ; -I_test out of master B
xmtsb mts1 ibt mts2 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtsc mts2 ibt mts3 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtsd mts3 ibt mts4 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtse mts4 ibt mts5 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtsf mts5 ibt mts6 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtsg mts6 ibt mts7 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtsh mts7 ibt mts8 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtsi mts8 ibt mts9 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtsj mts9 ibt vss vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtna tp ibt mtn1 vss sg13_hv_nmos w=13.4u l=10u ng=2         ; turn-around
xmtnb mtn1 ibt mtn2 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtnc mtn2 ibt mtn3 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtnd mtn3 ibt mtn4 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtne mtn4 ibt mtn5 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtnf mtn5 ibt mtn6 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtng mtn6 ibt mtn7 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtnh mtn7 ibt mtn8 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtni mtn8 ibt mtn9 vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtnj mtn9 ibt vss vss sg13_hv_nmos w=13.4u l=10u ng=2
xmtpa tp tp mtp1 vdd sg13_hv_pmos w=27u l=10u ng=3            ; PMOS diode
xmtpb mtp1 tp mtp2 vdd sg13_hv_pmos w=27u l=10u ng=3
xmtpc mtp2 tp mtp3 vdd sg13_hv_pmos w=27u l=10u ng=3
xmtpd mtp3 tp mtp4 vdd sg13_hv_pmos w=27u l=10u ng=3
xmtpe mtp4 tp mtp5 vdd sg13_hv_pmos w=27u l=10u ng=3
xmtpf mtp5 tp vdd vdd sg13_hv_pmos w=27u l=10u ng=3
xmtqa xp tp mtq1 vdd sg13_hv_pmos w=27u l=10u ng=3            ; +I_test into master A
xmtqb mtq1 tp mtq2 vdd sg13_hv_pmos w=27u l=10u ng=3
xmtqc mtq2 tp mtq3 vdd sg13_hv_pmos w=27u l=10u ng=3
xmtqd mtq3 tp mtq4 vdd sg13_hv_pmos w=27u l=10u ng=3
xmtqe mtq4 tp mtq5 vdd sg13_hv_pmos w=27u l=10u ng=3
xmtqf mtq5 tp vdd vdd sg13_hv_pmos w=27u l=10u ng=3
xmtra s1 tp mtr1 vdd sg13_hv_pmos w=28.04u l=10u ng=3         ; I_src into s1, 1.0385 I_test
xmtrb mtr1 tp mtr2 vdd sg13_hv_pmos w=28.04u l=10u ng=3
xmtrc mtr2 tp mtr3 vdd sg13_hv_pmos w=28.04u l=10u ng=3
xmtrd mtr3 tp mtr4 vdd sg13_hv_pmos w=28.04u l=10u ng=3
xmtre mtr4 tp mtr5 vdd sg13_hv_pmos w=28.04u l=10u ng=3
xmtrf mtr5 tp vdd vdd sg13_hv_pmos w=28.04u l=10u ng=3

* LOCK RESISTOR
* Rs = 2 R_lock between the pair sources, 4 parallel strings of 8 R1 segments, 197.7 kOhm typ
* I_src enters at s1 and the DAC draws I_dac at idac, so (I_src + I_dac)/2 flows through Rs.
* The pair balances at V(xp) - V(xm) = R_lock (I_src + I_dac).
xra1 s1 ra1 vss rhigh w=1u l=66.76u
xra2 ra1 ra2 vss rhigh w=1u l=66.76u
xra3 ra2 ra3 vss rhigh w=1u l=66.76u
xra4 ra3 ra4 vss rhigh w=1u l=66.76u
xra5 ra4 ra5 vss rhigh w=1u l=66.76u
xra6 ra5 ra6 vss rhigh w=1u l=66.76u
xra7 ra6 ra7 vss rhigh w=1u l=66.76u
xra8 ra7 idac vss rhigh w=1u l=66.76u
xrb1 s1 rb1 vss rhigh w=1u l=66.76u
xrb2 rb1 rb2 vss rhigh w=1u l=66.76u
xrb3 rb2 rb3 vss rhigh w=1u l=66.76u
xrb4 rb3 rb4 vss rhigh w=1u l=66.76u
xrb5 rb4 rb5 vss rhigh w=1u l=66.76u
xrb6 rb5 rb6 vss rhigh w=1u l=66.76u
xrb7 rb6 rb7 vss rhigh w=1u l=66.76u
xrb8 rb7 idac vss rhigh w=1u l=66.76u
xrc1 s1 rc1 vss rhigh w=1u l=66.76u
xrc2 rc1 rc2 vss rhigh w=1u l=66.76u
xrc3 rc2 rc3 vss rhigh w=1u l=66.76u
xrc4 rc3 rc4 vss rhigh w=1u l=66.76u
xrc5 rc4 rc5 vss rhigh w=1u l=66.76u
xrc6 rc5 rc6 vss rhigh w=1u l=66.76u
xrc7 rc6 rc7 vss rhigh w=1u l=66.76u
xrc8 rc7 idac vss rhigh w=1u l=66.76u
xrd1 s1 rd1 vss rhigh w=1u l=66.76u
xrd2 rd1 rd2 vss rhigh w=1u l=66.76u
xrd3 rd2 rd3 vss rhigh w=1u l=66.76u
xrd4 rd3 rd4 vss rhigh w=1u l=66.76u
xrd5 rd4 rd5 vss rhigh w=1u l=66.76u
xrd6 rd5 rd6 vss rhigh w=1u l=66.76u
xrd7 rd6 rd7 vss rhigh w=1u l=66.76u
xrd8 rd7 idac vss rhigh w=1u l=66.76u

* ERROR AMPLIFIER BIAS
* ibea is 1 uA. Tail and fold references run at the density of the L = 100 um input diode.
xmbda ibea ibea mbd1 vss sg13_hv_nmos w=19.5u l=10u ng=2      ; input diode, Vov 0.3 V
xmbdb mbd1 ibea mbd2 vss sg13_hv_nmos w=19.5u l=10u ng=2
xmbdc mbd2 ibea mbd3 vss sg13_hv_nmos w=19.5u l=10u ng=2
xmbdd mbd3 ibea mbd4 vss sg13_hv_nmos w=19.5u l=10u ng=2
xmbde mbd4 ibea mbd5 vss sg13_hv_nmos w=19.5u l=10u ng=2
xmbdf mbd5 ibea mbd6 vss sg13_hv_nmos w=19.5u l=10u ng=2
xmbdg mbd6 ibea mbd7 vss sg13_hv_nmos w=19.5u l=10u ng=2
xmbdh mbd7 ibea mbd8 vss sg13_hv_nmos w=19.5u l=10u ng=2
xmbdi mbd8 ibea mbd9 vss sg13_hv_nmos w=19.5u l=10u ng=2
xmbdj mbd9 ibea vss vss sg13_hv_nmos w=19.5u l=10u ng=2
xmbta ptl ibea mbt1 vss sg13_hv_nmos w=3.9u l=10u             ; 1 uA to the tail reference
xmbtb mbt1 ibea vss vss sg13_hv_nmos w=3.9u l=10u
xmbn vcpa ibea vss vss sg13_hv_nmos w=0.5u l=10u        ; 0.25 uA to the top cascode bias
xmptla ptl ptl mptl1 vdd sg13_hv_pmos w=22u l=10u ng=3        ; tail reference diode
xmptlb mptl1 ptl mptl2 vdd sg13_hv_pmos w=22u l=10u ng=3
xmptlc mptl2 ptl vdd vdd sg13_hv_pmos w=22u l=10u ng=3
xmpcn vcn ptl vdd vdd sg13_hv_pmos w=1.83u l=10u        ; 0.25 uA to the fold cascode bias

* CASCODE BIAS
* Fold cascode gate, two diodes in series
xmcn1 vcn vcn cn1 vss sg13_hv_nmos w=2u l=2u
xmcn2 cn1 cn1 vss vss sg13_hv_nmos w=0.5u l=10u
* Top cascode gate from a long PMOS diode, Vsg about |Vt| + 0.8 V
xmcp1 vcpa vcpa cp1 vdd sg13_hv_pmos w=1u l=10u
xmcp2 cp1 vcpa cp2 vdd sg13_hv_pmos w=1u l=10u
xmcp3 cp2 vcpa cp3 vdd sg13_hv_pmos w=1u l=10u
xmcp4 cp3 vcpa vdd vdd sg13_hv_pmos w=1u l=10u

* INPUT PAIR
* At balance each side carries its tail plus half of I_src - I_dac, and the lock current flows through Rs.
* A current error d at the drains shifts the balance by d (1/gm + Rs/2), so tails, fold sinks and top mirror
* run at only 0.45, 0.6 and 0.15 uA. The tails must still exceed the largest share of I_src - I_dac (0.0775 IB
* a side on codes 0 and 31) up to the IB limit, and the fold sinks must exceed the tails by as much. Otherwise
* the pair starves on the top codes at high IB and the loop rests at the IB limit.
xmt1a s1 ptl mt11 vdd sg13_hv_pmos w=19.8u l=10u ng=2         ; tails 0.45 uA, 1188 um2 each
xmt1b mt11 ptl mt12 vdd sg13_hv_pmos w=19.8u l=10u ng=2
xmt1c mt12 ptl mt13 vdd sg13_hv_pmos w=19.8u l=10u ng=2
xmt1d mt13 ptl mt14 vdd sg13_hv_pmos w=19.8u l=10u ng=2
xmt1e mt14 ptl mt15 vdd sg13_hv_pmos w=19.8u l=10u ng=2
xmt1f mt15 ptl vdd vdd sg13_hv_pmos w=19.8u l=10u ng=2
xmt2a idac ptl mt21 vdd sg13_hv_pmos w=19.8u l=10u ng=2
xmt2b mt21 ptl mt22 vdd sg13_hv_pmos w=19.8u l=10u ng=2
xmt2c mt22 ptl mt23 vdd sg13_hv_pmos w=19.8u l=10u ng=2
xmt2d mt23 ptl mt24 vdd sg13_hv_pmos w=19.8u l=10u ng=2
xmt2e mt24 ptl mt25 vdd sg13_hv_pmos w=19.8u l=10u ng=2
xmt2f mt25 ptl vdd vdd sg13_hv_pmos w=19.8u l=10u ng=2
xm1 d1 xp s1 s1 sg13_hv_pmos w=240u l=10u ng=24          ; 2400 um2 a side, wells on their sources
xm2 d2 xm idac idac sg13_hv_pmos w=240u l=10u ng=24

* FOLDING SINKS
* 0.6 uA each at the input diode density, L = 200 um
xmf1a d1 ibea mf11 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1b mf11 ibea mf12 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1c mf12 ibea mf13 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1d mf13 ibea mf14 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1e mf14 ibea mf15 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1f mf15 ibea mf16 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1g mf16 ibea mf17 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1h mf17 ibea mf18 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1i mf18 ibea mf19 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1j mf19 ibea mf110 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1k mf110 ibea mf111 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1l mf111 ibea mf112 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1m mf112 ibea mf113 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1n mf113 ibea mf114 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1o mf114 ibea mf115 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1p mf115 ibea mf116 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1q mf116 ibea mf117 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1r mf117 ibea mf118 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1s mf118 ibea mf119 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf1t mf119 ibea vss vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2a d2 ibea mf21 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2b mf21 ibea mf22 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2c mf22 ibea mf23 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2d mf23 ibea mf24 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2e mf24 ibea mf25 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2f mf25 ibea mf26 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2g mf26 ibea mf27 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2h mf27 ibea mf28 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2i mf28 ibea mf29 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2j mf29 ibea mf210 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2k mf210 ibea mf211 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2l mf211 ibea mf212 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2m mf212 ibea mf213 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2n mf213 ibea mf214 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2o mf214 ibea mf215 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2p mf215 ibea mf216 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2q mf216 ibea mf217 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2r mf217 ibea mf218 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2s mf218 ibea mf219 vss sg13_hv_nmos w=23.41u l=10u ng=2
xmf2t mf219 ibea vss vss sg13_hv_nmos w=23.41u l=10u ng=2
xmc1 vgl vcn d1 vss sg13_hv_nmos w=3.2u l=2u              ; fold cascodes
xmc2 e2 vcn d2 vss sg13_hv_nmos w=3.2u l=2u

* FOLD CLAMP
* When IB runs far above lock, I_src outgrows I_dac and both pair sides can exceed their fold sinks. Both
* cascodes then turn off and vgl floats, and the operating point may rest there. The excess pair current lifts
* d1 to near s1, and this PMOS passes it to vgl so that IB falls. In lock d1 sits a volt below vcpa and vgl
* 0.4 V above it, which keeps the device off in both directions.
xmkc vgl vcpa d1 vdd sg13_hv_pmos w=1u l=2u

* TOP MIRROR
* The diode is on the xm side and the output on the xp side, so a rise of V(xp) - V(xm) pulls vgl down.
* Diode side, 0.15 uA at Vov 0.3 V
xmp2a p2h e2 tm21 vdd sg13_hv_pmos w=8.7u l=10u
xmp2b tm21 e2 tm22 vdd sg13_hv_pmos w=8.7u l=10u
xmp2c tm22 e2 tm23 vdd sg13_hv_pmos w=8.7u l=10u
xmp2d tm23 e2 tm24 vdd sg13_hv_pmos w=8.7u l=10u
xmp2e tm24 e2 tm25 vdd sg13_hv_pmos w=8.7u l=10u
xmp2f tm25 e2 tm26 vdd sg13_hv_pmos w=8.7u l=10u
xmp2g tm26 e2 tm27 vdd sg13_hv_pmos w=8.7u l=10u
xmp2h tm27 e2 vdd vdd sg13_hv_pmos w=8.7u l=10u
* Output side
xmp1a p1h e2 tm11 vdd sg13_hv_pmos w=8.7u l=10u
xmp1b tm11 e2 tm12 vdd sg13_hv_pmos w=8.7u l=10u
xmp1c tm12 e2 tm13 vdd sg13_hv_pmos w=8.7u l=10u
xmp1d tm13 e2 tm14 vdd sg13_hv_pmos w=8.7u l=10u
xmp1e tm14 e2 tm15 vdd sg13_hv_pmos w=8.7u l=10u
xmp1f tm15 e2 tm16 vdd sg13_hv_pmos w=8.7u l=10u
xmp1g tm16 e2 tm17 vdd sg13_hv_pmos w=8.7u l=10u
xmp1h tm17 e2 vdd vdd sg13_hv_pmos w=8.7u l=10u
* Cascodes
xmpc2 e2 vcpa p2h vdd sg13_hv_pmos w=6.4u l=2u
xmpc1 vgl vcpa p1h vdd sg13_hv_pmos w=6.4u l=2u

* COMPENSATION
* Dominant pole at vgl, loaded by the bias cell tracking gates
* The capacitor returns to vdd because vgl is a PMOS gate voltage.
xcc vgl vdd cap_cmim w=51.6u l=51.6u

* START-UP
* IB = 0 is a resting state of the loop, because the masters, I_test, I_src and I_dac all vanish with it.
* A unit from vgl is compared with 0.09 uA from ibea. Below that, su falls, sb rises and the NMOS pulls vgl down
* through a 1 uA limiter, which is more than the amplifier can source. In lock su sits at vdd and the NMOS gate
* at vss.
* The pull-down is an NMOS behind an inverter. A PMOS with its source on vgl left code 31 without an operating
* point on some tt mismatch samples, even from the transient op, although their supply ramps locked.
xmspa su vgl msp1 vdd sg13_hv_pmos w=9u l=10u                 ; sense, one unit
xmspb msp1 vgl vdd vdd sg13_hv_pmos w=9u l=10u
xmsna su ibea msn1 vss sg13_hv_nmos w=0.5u l=10u              ; threshold, about 0.09 uA
xmsnb msn1 ibea msn2 vss sg13_hv_nmos w=0.5u l=10u
xmsnc msn2 ibea vss vss sg13_hv_nmos w=0.5u l=10u
* Inverter
xmsip sb su vdd vdd sg13_hv_pmos w=0.5u l=2u
xmsin sb su vss vss sg13_hv_nmos w=0.5u l=2u
xmsd vgl sb pd vss sg13_hv_nmos w=0.5u l=2u                   ; pull-down
xmsla pd ibea msl1 vss sg13_hv_nmos w=3.9u l=10u              ; limiter, 1 uA
xmslb msl1 ibea vss vss sg13_hv_nmos w=3.9u l=10u

* IB LIMIT
* At ff, 3.0 V, 85 C the masters run out of headroom near 11 uA. Their Rx stops falling with IB, and the loop
* has a second balance there that a fast supply step reaches. A unit from vgl is compared with 3 uA from ibea.
* Above it ov rises, and the follower lifts vgl until IB is back under 3 uA, twice the most that lock needs.
xmopa ov vgl mop1 vdd sg13_hv_pmos w=9u l=10u                 ; sense, one unit
xmopb mop1 vgl vdd vdd sg13_hv_pmos w=9u l=10u
xmona ov ibea mon1 vss sg13_hv_nmos w=11.7u l=10u             ; threshold, 3 uA
xmonb mon1 ibea vss vss sg13_hv_nmos w=11.7u l=10u
xmof vdd ov vgl vss sg13_hv_nmos w=0.5u l=2u              ; follower, off while ov is low

* WIRE LOADS
xcw1 xp vss cparasitic c=10f
xcw2 xm vss cparasitic c=10f
xcw3 vgl vss cparasitic c=20f
xcw4 s1 vss cparasitic c=10f
xcw5 idac vss cparasitic c=10f
xcw6 tp vss cparasitic c=10f
.ends rxlock
