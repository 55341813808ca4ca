# venladder datasheet

venladder is a fifth-order elliptic low-pass filter with a 20 kHz passband edge, about 1 dB of ripple and
transmission zeros at 31.1 and 46.8 kHz, for the input of a microcontroller's ADC. It reproduces the doubly
terminated LC prototype with L1 = 1.977, L2 = 0.188, L3 = 2.492, L4 = 0.520, L5 = 1.719, C2 = 0.977 and C4 = 0.794
(1 Ohm, 1 rad/s) as its Bruton C-R-D transform with r = 200 kOhm: rhigh resistors R1, R3, R5, MIM terminations
Cs = CL = 39.79 pF, and two grounded lossy FDNRs of two CC-CFAs each. The DC gain is 0.5 (-6.02 dB) from in to the
filter node, and the output follower adds a designed DC shift of about 0.7 V.

![Response at tt_3v3_27](response_tt.png)

The response at tt_3v3_27 on code 10 against the reference ladder, from `make sim` (schematic, with fdnr4 extracted
from its drawn layout); the picture is drawn by docs/plot_response.py (`make datasheet`).

## Pins

| pin | direction | level | note |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, 0 V | one analog rail |
| in | input | DC at 0.45 vdd, 200 mVpp | driven through 1 kOhm in every bench |
| out | output | filter node + about 0.7 V | drives the ADC's 2 pF sampling capacitor and 0.1 pF of wire |
| iref | input | 5 uA into the pin | the microcontroller's reference current; 10 MOhm // 1 pF source |
| code4..code0 | input | 0 or vdd | trim code, code4 the MSB; set once per part |
| vcm | output | 0.45 vdd | reference for the ADC driver; 12 to 16 kOhm output impedance at 1 kHz (vcm cell bench, `make cells`, schematic; 11.4 and 12.8 kOhm at two crossings in `make crossings`) |

The ADC's sampling capacitor may be connected to out while precharged to 0 V or to vdd. The output is back within
0.5 mV of its level within 200 ns (158 to 167 ns from 0 V, 47 to 53 ns from vdd over the three corners in the `make test` run of
c2d2040, fdnr4 extracted), so the ADC's acquisition time must be at least 200 ns.

## Trim

The X resistance of every CC-CFA is locked to the rhigh unit of the series resistors, so Rx / R holds over
temperature and supply. The 5-bit code sets the lock ratio I_dac / I_test in steps of 0.5 % over +-7.75 %. The code is
chosen once per part at its own supply and temperature so that the passband edge lies 0.6 to 1.0 % above the
RC-scaled ladder's. `make trim` searches it at the three design corners and writes trim/codes.inc.

| corner | code | edge against the corner-scaled ladder |
|---|---|---|
| tt_3v3_27 | 10 | +0.671 % |
| ss_3v0_m40 | 3 | +0.739 % |
| ff_3v6_85 | 15 | +0.685 % |

The codes are from `make trim` on the schematic with fdnr4 extracted. The slow corner's code 3 leaves three codes,
about 1 % of edge, above it.

## Performance

Figures of the whole transistor-level filter on the committed codes, from `make test` on commit c2d2040
(`signoff run signoff/venladder.toml`): every cell is its schematic except fdnr4, which is extracted from its
drawn layout (C only). The passband row compares DC to 0.8 of the corner-scaled ladder's edge (16 kHz at the typical
corner); its value over DC to a fixed 16 kHz is printed beside it (pass_dev_16k_db).

| row | limit | tt_3v3_27 | ss_3v0_m40 | ff_3v6_85 |
|---|---|---|---|---|
| passband edge | 20 kHz +-3 % at tt | 20.13 kHz | 12.57 kHz | 34.07 kHz |
| edge against the corner-scaled ladder | +-3 % | +0.671 % | +0.739 % | +0.685 % |
| magnitude against the ladder, DC to 0.8 edge | 0.5 dB | 0.313 dB | 0.311 dB | 0.316 dB |
| attenuation at the lower zero | 35 dB | 65.1 dB | 57.2 dB | 58.7 dB |
| attenuation at the upper zero | 35 dB | 76.9 dB | 69.2 dB | 74.2 dB |
| THD, 200 mVpp at 2 kHz, 3.0 V | -45 dBc | -67.1 dBc | -66.4 dBc | -71.9 dBc |
| 2 kHz gain against the ladder | +-0.5 dB | -0.308 dB | -0.294 dB | -0.316 dB |
| step response against the ladder, step 6 ms in | 5 % | 1.95 % | 2.69 % | 2.12 % |
| start-up from a 10 us ramp to 5 mV | 10 ms | 4.21 ms | 6.73 ms | 2.51 ms |
| lock loop phase margin | 45 deg | 68.7 deg | 63.7 deg | 73.7 deg |
| ADC acquisition, from 0 V / from vdd | 200 ns | 162 / 51 ns | 167 / 47 ns | 158 / 53 ns |
| supply current, 3.3 V | 200 uA | 125.9 uA | | |
| output noise, 1 Hz to 20 kHz (stretch) | 150 uVrms | 694 uVrms | 561 uVrms | 871 uVrms |
| yield within 1 dB, one code, -40 and 85 C | 95 of 100 | | 93 of 100 at -40 C, 81 of 100 at 85 C | |
| output offset, 3 sigma (stretch) | 15 mV | -225 / +212 mV (100 samples) | | |

The yield row and both stretch rows are not met; signoff/pending gives the reasons. On one code the edge moves by
-2.31 % from -40 to 85 C at ss, 3.0 V, so the yield row, which holds one code at both ends, misses mostly hot. The vcm follower's loop read 86 deg of phase margin at every corner in the vcm cell bench
(`make cells`), which was not run again on this design.

## Changes from the published CC-CFA

- The published CC-CFA is BiCMOS, with Rx = VT / 2 IB. SG13G2 has no complementary bipolar device, so the translinear
  loop is MOS in strong inversion and Rx = 1 / (gm2 + gm4). Rx then follows the square root of IB and the process,
  so it is locked to rhigh by the twin-master loop and trimmed by the DAC.
- The MOS loop needs more headroom than the 1.2 V devices give, so every transistor is a 3.3 V device.
- The NMOS body effect makes the Y-to-X and Z-to-W gains about 0.81 (cccfa cell bench, schematic: 0.80 to 0.82 at the three corners in the `make test` run of c2d2040;
  0.41 at one crossing, see the design notes, Crossings), so C1 and C2 are sized for the measured gain
  product rather than from D = C1 C2 Rx2 alone.
- The W buffer is a second translinear class-AB follower, so W sits at Z's level.
- Each integrating capacitor has an rhigh lead resistor that cancels the FDNR loop's lag: 7.66 um (about 5.2 kOhm) in
  fdnr2's schematic, and 8.6 um (about 5.9 kOhm) in the drawn fdnr4, whose wiring adds about 170 ns of lag.
