.subckt idac5 out ib code4 code3 code2 code1 code0 vdd vss

* INPUT DIODE
xmd1 ib ib d1 vss sg13_hv_nmos w=10u l=10u             ; half a unit, Vov 0.25 V at 0.35 uA
xmd2 d1 ib d2 vss sg13_hv_nmos w=10u l=10u
xmd3 d2 ib d3 vss sg13_hv_nmos w=10u l=10u
xmd4 d3 ib d4 vss sg13_hv_nmos w=10u l=10u
xmd5 d4 ib d5 vss sg13_hv_nmos w=10u l=10u
xmd6 d5 ib d6 vss sg13_hv_nmos w=10u l=10u
xmd7 d6 ib d7 vss sg13_hv_nmos w=10u l=10u
xmd8 d7 ib d8 vss sg13_hv_nmos w=10u l=10u
xmd9 d8 ib d9 vss sg13_hv_nmos w=10u l=10u
xmd10 d9 ib vss vss sg13_hv_nmos w=10u l=10u

* FIXED PART
* The fixed part carries 85 % of the output and sets the lock ratio. It is mirrored from the input at the
* input diode's density with L = 100 um (ten 10 um segments), for a sigma near 0.1 % a device.
* 1.767 x input, with its mismatch taken up by trim. At mid-range code the output equals the lock source
* current (1.0385 units), so the lock amplifier pair carries the least difference of the two.
xmf1 fc ib f1 vss sg13_hv_nmos w=17.67u l=10u ng=2
xmf2 f1 ib f2 vss sg13_hv_nmos w=17.67u l=10u ng=2
xmf3 f2 ib f3 vss sg13_hv_nmos w=17.67u l=10u ng=2
xmf4 f3 ib f4 vss sg13_hv_nmos w=17.67u l=10u ng=2
xmf5 f4 ib f5 vss sg13_hv_nmos w=17.67u l=10u ng=2
xmf6 f5 ib f6 vss sg13_hv_nmos w=17.67u l=10u ng=2
xmf7 f6 ib f7 vss sg13_hv_nmos w=17.67u l=10u ng=2
xmf8 f7 ib f8 vss sg13_hv_nmos w=17.67u l=10u ng=2
xmf9 f8 ib f9 vss sg13_hv_nmos w=17.67u l=10u ng=2
xmf10 f9 ib vss vss sg13_hv_nmos w=17.67u l=10u ng=2
* Cascode holds the stack drain steady, whatever the lock node does
xmfc out vcn fc vss sg13_hv_nmos w=11.5u l=2u ng=2

* BIT AND CASCODE REFERENCES
* 0.66 x input each through one PMOS turn-around, which sets the LSB at 0.02 x input
xmx1 px ib x1 vss sg13_hv_nmos w=6.6u l=10u
xmx2 x1 ib x2 vss sg13_hv_nmos w=6.6u l=10u
xmx3 x2 ib x3 vss sg13_hv_nmos w=6.6u l=10u
xmx4 x3 ib x4 vss sg13_hv_nmos w=6.6u l=10u
xmx5 x4 ib x5 vss sg13_hv_nmos w=6.6u l=10u
xmx6 x5 ib x6 vss sg13_hv_nmos w=6.6u l=10u
xmx7 x6 ib x7 vss sg13_hv_nmos w=6.6u l=10u
xmx8 x7 ib x8 vss sg13_hv_nmos w=6.6u l=10u
xmx9 x8 ib x9 vss sg13_hv_nmos w=6.6u l=10u
xmx10 x9 ib vss vss sg13_hv_nmos w=6.6u l=10u
xmpx px px vdd vdd sg13_hv_pmos w=2u l=16u              ; PMOS diode, Vov 0.3 V
xmpb bg px vdd vdd sg13_hv_pmos w=2u l=16u              ; to the bit diode
xmpc vcn px vdd vdd sg13_hv_pmos w=2u l=16u             ; to the cascode stack

* CASCODE BIAS
* Diode stack for the cascode gate
xmcb1 vcn vcn cb vss sg13_hv_nmos w=2u l=2u
xmcs1 cb cb c1 vss sg13_hv_nmos w=3.2u l=10u
xmcs2 c1 cb c2 vss sg13_hv_nmos w=3.2u l=10u
xmcs3 c2 cb c3 vss sg13_hv_nmos w=3.2u l=10u
xmcs4 c3 cb c4 vss sg13_hv_nmos w=3.2u l=10u
xmcs5 c4 cb c5 vss sg13_hv_nmos w=3.2u l=10u
xmcs6 c5 cb c6 vss sg13_hv_nmos w=3.2u l=10u
xmcs7 c6 cb c7 vss sg13_hv_nmos w=3.2u l=10u
xmcs8 c7 cb c8 vss sg13_hv_nmos w=3.2u l=10u
xmcs9 c8 cb c9 vss sg13_hv_nmos w=3.2u l=10u
xmcs10 c9 cb vss vss sg13_hv_nmos w=3.2u l=10u

* BIT DIODE
* The lock averages I_dac with a fixed source current, so the bits carry twice the weight that the Rx step
* needs. One step is 1 % of I_dac and the range is +-15.5 %. The bits need only LSB accuracy and run from this
* separate low-density diode.
* 16 fingers of the bit unit (0.5 um, four 10 um segments), 0.04 x input a finger
xmb1 bg bg b1 vss sg13_hv_nmos w=8u l=10u ng=16
xmb2 b1 bg b2 vss sg13_hv_nmos w=8u l=10u ng=16
xmb3 b2 bg b3 vss sg13_hv_nmos w=8u l=10u ng=16
xmb4 b3 bg vss vss sg13_hv_nmos w=8u l=10u ng=16

* BIT 0, 1 LSB
* Unit finger at twice the length for half the current
xm0a u0 bg s0a vss sg13_hv_nmos w=0.5u l=10u
xm0b s0a bg s0b vss sg13_hv_nmos w=0.5u l=10u
xm0c s0b bg s0c vss sg13_hv_nmos w=0.5u l=10u
xm0d s0c bg s0d vss sg13_hv_nmos w=0.5u l=10u
xm0e s0d bg s0e vss sg13_hv_nmos w=0.5u l=10u
xm0f s0e bg s0f vss sg13_hv_nmos w=0.5u l=10u
xm0g s0f bg s0g vss sg13_hv_nmos w=0.5u l=10u
xm0h s0g bg vss vss sg13_hv_nmos w=0.5u l=10u

* BIT 1, 2 LSB
xm1a u1 bg s1a vss sg13_hv_nmos w=0.5u l=10u
xm1b s1a bg s1b vss sg13_hv_nmos w=0.5u l=10u
xm1c s1b bg s1c vss sg13_hv_nmos w=0.5u l=10u
xm1d s1c bg vss vss sg13_hv_nmos w=0.5u l=10u

* BIT 2, 4 LSB
xm2a u2 bg s2a vss sg13_hv_nmos w=1u l=10u ng=2
xm2b s2a bg s2b vss sg13_hv_nmos w=1u l=10u ng=2
xm2c s2b bg s2c vss sg13_hv_nmos w=1u l=10u ng=2
xm2d s2c bg vss vss sg13_hv_nmos w=1u l=10u ng=2

* BIT 3, 8 LSB
xm3a u3 bg s3a vss sg13_hv_nmos w=2u l=10u ng=4
xm3b s3a bg s3b vss sg13_hv_nmos w=2u l=10u ng=4
xm3c s3b bg s3c vss sg13_hv_nmos w=2u l=10u ng=4
xm3d s3c bg vss vss sg13_hv_nmos w=2u l=10u ng=4

* BIT 4, 16 LSB
xm4a u4 bg s4a vss sg13_hv_nmos w=4u l=10u ng=8
xm4b s4a bg s4b vss sg13_hv_nmos w=4u l=10u ng=8
xm4c s4b bg s4c vss sg13_hv_nmos w=4u l=10u ng=8
xm4d s4c bg vss vss sg13_hv_nmos w=4u l=10u ng=8

* CODE INVERTERS
xi0p cb0 code0 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xi0n cb0 code0 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi1p cb1 code1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xi1n cb1 code1 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi2p cb2 code2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xi2n cb2 code2 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi3p cb3 code3 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xi3n cb3 code3 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi4p cb4 code4 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xi4n cb4 code4 vss vss sg13_hv_nmos w=0.5u l=0.5u

* STEERING SWITCHES
* PMOS switches are used because out sits near 2.4 V, where an NMOS switch would not turn on at 3.0 V.
* An off bit is steered to vdd to keep its stack conducting and its drain in place.
* Bit 0
xs0o out cb0 u0 vdd sg13_hv_pmos w=0.5u l=1u
xs0d vdd code0 u0 vdd sg13_hv_pmos w=0.5u l=1u
* Bit 1
xs1o out cb1 u1 vdd sg13_hv_pmos w=0.5u l=1u
xs1d vdd code1 u1 vdd sg13_hv_pmos w=0.5u l=1u
* Bit 2
xs2o out cb2 u2 vdd sg13_hv_pmos w=0.5u l=1u
xs2d vdd code2 u2 vdd sg13_hv_pmos w=0.5u l=1u
* Bit 3
xs3o out cb3 u3 vdd sg13_hv_pmos w=0.5u l=1u
xs3d vdd code3 u3 vdd sg13_hv_pmos w=0.5u l=1u
* Bit 4
xs4o out cb4 u4 vdd sg13_hv_pmos w=0.5u l=1u
xs4d vdd code4 u4 vdd sg13_hv_pmos w=0.5u l=1u

* WIRE LOADS
xcw1 ib vss cparasitic c=10f
xcw2 out vss cparasitic c=10f
xcw3 bg vss cparasitic c=5f
xcw4 vcn vss cparasitic c=5f
.ends idac5
