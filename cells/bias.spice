.subckt bias iref vgl ibma ibmb ib1_2 ib2_2 ibw1_2 ibw2_2 ib1_4 ib2_4 ibw1_4 ibw2_4 ibvcm ibout ibea ibt ibdac vdd vss

* Every output is a cascoded PMOS source, n-wells at vdd. One group runs from iref (fixed)
* and one from the lock's gate vgl (tracking). No loop here is self-biased: the fixed group
* hangs on iref and the tracking group on vgl, which the lock drives down from any dead state.

* IREF INPUT
* 2 um fingers throughout: a 1 um finger carries 14 % less than its width says
xmr iref iref vss vss sg13_hv_nmos w=10u l=10u ng=5      ; 5 uA, Vov 0.3 V
xmnf gf iref vss vss sg13_hv_nmos w=2u l=10u             ; 1 uA to the plain reference
xmnc1 vcf iref nc1 vss sg13_hv_nmos w=2u l=10u           ; 0.5 uA to the fixed cascode bias
xmnc2 nc1 iref vss vss sg13_hv_nmos w=2u l=10u

* FIXED CASCODE BIAS
* Long PMOS diode, Vsg about |Vt| + 0.7 V, leaves 0.5 V across each mirror device
xmcf1 vcf vcf cf1 vdd sg13_hv_pmos w=1u l=7.5u
xmcf2 cf1 vcf vdd vdd sg13_hv_pmos w=1u l=7.5u

* PLAIN REFERENCE
* 1 uA per 5.5/10 um, Vov 0.34 V; cascodes at L = 2 um
xmpf af gf vdd vdd sg13_hv_pmos w=5.5u l=10u
xmpfc gf vcf af vdd sg13_hv_pmos w=5.5u l=2u

* FIXED OUTPUTS
xmo1 ao1 gf vdd vdd sg13_hv_pmos w=1.925u l=10u  ; ibw2_2, 0.35 uA
xmo1c ibw2_2 vcf ao1 vdd sg13_hv_pmos w=1.925u l=2u
xmo2 ao2 gf vdd vdd sg13_hv_pmos w=1.925u l=10u  ; ibw2_4, 0.35 uA
xmo2c ibw2_4 vcf ao2 vdd sg13_hv_pmos w=1.925u l=2u
xmo3 ao3 gf vdd vdd sg13_hv_pmos w=5.5u l=10u            ; ibvcm, 1 uA
xmo3c ibvcm vcf ao3 vdd sg13_hv_pmos w=5.5u l=2u
xmo4 ao4 gf vdd vdd sg13_hv_pmos w=22u l=10u ng=4        ; ibout, 4 uA
xmo4c ibout vcf ao4 vdd sg13_hv_pmos w=22u l=2u ng=4
xmo5 ao5 gf vdd vdd sg13_hv_pmos w=5.5u l=10u            ; ibea, 1 uA
xmo5c ibea vcf ao5 vdd sg13_hv_pmos w=5.5u l=2u

* TRACKING CASCODE BIAS
* Half a unit from vgl, turned around into a long PMOS diode: Vsg about |Vt| + 0.75 V.
* It follows the lock's current, so the mirrors keep about 0.5 V over every corner.
xmvl1 av1 vgl vdd vdd sg13_hv_pmos w=4.5u l=10u
xmvl2 vn vgl av1 vdd sg13_hv_pmos w=4.5u l=10u
xmvn1 vn vn vss vss sg13_hv_nmos w=1u l=10u
xmvn2 vcl vn vss vss sg13_hv_nmos w=1u l=10u
xmvc1 vcl vcl vc1 vdd sg13_hv_pmos w=1u l=10u
xmvc2 vc1 vcl vc2 vdd sg13_hv_pmos w=1u l=10u
xmvc3 vc2 vcl vdd vdd sg13_hv_pmos w=1u l=10u

* TRACKING OUTPUTS
* Unit = one master IB: 9 um x 20 um (two 10 um segments), Vov 0.3 V at 0.7 uA and 0.5 V at
* 1.6 uA, the most the lock asks for (ff, 3.0 V, 85 C). Ratios to the unit are the widths,
* as the FDNR cells want them (cccfa k and kw); cascodes 1:1 in width at L = 10 um.
xmmaa ama1 vgl vdd vdd sg13_hv_pmos w=9u l=10u                    ; ibma, 1.0 (master A)
xmmab ama2 vgl ama1 vdd sg13_hv_pmos w=9u l=10u
xmmac ibma vcl ama2 vdd sg13_hv_pmos w=9u l=10u
xmmba amb1 vgl vdd vdd sg13_hv_pmos w=9u l=10u                    ; ibmb, 1.0 (master B)
xmmbb amb2 vgl amb1 vdd sg13_hv_pmos w=9u l=10u
xmmbc ibmb vcl amb2 vdd sg13_hv_pmos w=9u l=10u
xmk1a ak11 vgl vdd vdd sg13_hv_pmos w=24.12u l=10u ng=3  ; ib1_2, 2.68
xmk1b ak12 vgl ak11 vdd sg13_hv_pmos w=24.12u l=10u ng=3
xmk1c ib1_2 vcl ak12 vdd sg13_hv_pmos w=24.12u l=10u ng=3
xmk2a ak21 vgl vdd vdd sg13_hv_pmos w=16.2u l=10u ng=2  ; ib2_2, 1.8
xmk2b ak22 vgl ak21 vdd sg13_hv_pmos w=16.2u l=10u ng=2
xmk2c ib2_2 vcl ak22 vdd sg13_hv_pmos w=16.2u l=10u ng=2
xmk3a ak31 vgl vdd vdd sg13_hv_pmos w=20.25u l=10u ng=3  ; ibw1_2, 2.25
xmk3b ak32 vgl ak31 vdd sg13_hv_pmos w=20.25u l=10u ng=3
xmk3c ibw1_2 vcl ak32 vdd sg13_hv_pmos w=20.25u l=10u ng=3
xmk4a ak41 vgl vdd vdd sg13_hv_pmos w=8.643u l=10u  ; ib1_4, 0.9603
xmk4b ak42 vgl ak41 vdd sg13_hv_pmos w=8.643u l=10u
xmk4c ib1_4 vcl ak42 vdd sg13_hv_pmos w=8.643u l=10u
xmk5a ak51 vgl vdd vdd sg13_hv_pmos w=16.2u l=10u ng=2  ; ib2_4, 1.8
xmk5b ak52 vgl ak51 vdd sg13_hv_pmos w=16.2u l=10u ng=2
xmk5c ib2_4 vcl ak52 vdd sg13_hv_pmos w=16.2u l=10u ng=2
xmk6a ak61 vgl vdd vdd sg13_hv_pmos w=20.25u l=10u ng=3  ; ibw1_4, 2.25
xmk6b ak62 vgl ak61 vdd sg13_hv_pmos w=20.25u l=10u ng=3
xmk6c ibw1_4 vcl ak62 vdd sg13_hv_pmos w=20.25u l=10u ng=3

* LOCK CURRENTS
* ibt (one unit) and ibdac (half a unit) set the lock's I_dac/I_test, so they keep the unit's W/L at 1620 and
* 3240 um2. Their gates add about 15 pF to vgl, which the lock's compensation counts on.
xmlta alt vgl mlt1 vdd sg13_hv_pmos w=27u l=10u ng=3          ; ibt, 1.0
xmltb mlt1 vgl mlt2 vdd sg13_hv_pmos w=27u l=10u ng=3
xmltc mlt2 vgl mlt3 vdd sg13_hv_pmos w=27u l=10u ng=3
xmltd mlt3 vgl mlt4 vdd sg13_hv_pmos w=27u l=10u ng=3
xmlte mlt4 vgl mlt5 vdd sg13_hv_pmos w=27u l=10u ng=3
xmltf mlt5 vgl vdd vdd sg13_hv_pmos w=27u l=10u ng=3
xmltz ibt vcl alt vdd sg13_hv_pmos w=27u l=10u ng=3
xmlda ald vgl mld1 vdd sg13_hv_pmos w=27u l=10u ng=3          ; ibdac, 0.5
xmldb mld1 vgl mld2 vdd sg13_hv_pmos w=27u l=10u ng=3
xmldc mld2 vgl mld3 vdd sg13_hv_pmos w=27u l=10u ng=3
xmldd mld3 vgl mld4 vdd sg13_hv_pmos w=27u l=10u ng=3
xmlde mld4 vgl mld5 vdd sg13_hv_pmos w=27u l=10u ng=3
xmldf mld5 vgl mld6 vdd sg13_hv_pmos w=27u l=10u ng=3
xmldg mld6 vgl mld7 vdd sg13_hv_pmos w=27u l=10u ng=3
xmldh mld7 vgl mld8 vdd sg13_hv_pmos w=27u l=10u ng=3
xmldi mld8 vgl mld9 vdd sg13_hv_pmos w=27u l=10u ng=3
xmldj mld9 vgl mld10 vdd sg13_hv_pmos w=27u l=10u ng=3
xmldk mld10 vgl mld11 vdd sg13_hv_pmos w=27u l=10u ng=3
xmldl mld11 vgl vdd vdd sg13_hv_pmos w=27u l=10u ng=3
xmldz ibdac vcl ald vdd sg13_hv_pmos w=27u l=10u ng=3

* WIRE LOADS
xcw1 iref vss cparasitic c=10f
xcw2 vgl vss cparasitic c=50f
xcw3 vcl vss cparasitic c=20f
xcw4 vcf vss cparasitic c=20f
.ends bias
