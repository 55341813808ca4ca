# venladder

venladder is a fifth-order elliptic anti-alias low-pass filter IP with a 20 kHz passband edge, for the ADC input of a
low-power microcontroller on IHP SG13G2. It is the Bruton C-R-D transform of a doubly terminated LC ladder: the
series inductors become rhigh resistors, the terminating resistors become MIM capacitors, and the two shunt LC arms
become grounded lossy FDNRs. Each FDNR is built from two current-controlled current-feedback amplifiers (CC-CFAs)
with two grounded capacitors, so Req = Rx1 and D = C1 C2 (Rx2 + Rw1). The X resistance of every CC-CFA is locked to
rhigh by a twin-master loop, and a 5-bit code trims the lock ratio once per corner. Everything runs from one
3.0 to 3.6 V rail on the kit's 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos), cap_cmim and rhigh, over -40 to 85 C.

```
            Cs (MIM)           R1            R3            R5
  in ──1k──┬──||──┬──ns────/\/\/──┬──/\/\/──────┬──/\/\/──┬── n5 ──► outbuf ──► out ──|| 2 pF (ADC)
  (bench)  └─Rbs──┘               │ na           │ nb      ├── CL ── vss
                             ┌────┴───┐    ┌────┴───┐      └── RbL ── vcm
                             │ fdnr2  │    │ fdnr4  │
                             └────────┘    └────────┘
   iref ─► bias ─► idac5(code[4:0]) ─► rxlock (twin masters against rhigh) ─► vgl ─► bias ─► ib1, ib2, ibw1
   iref ─► bias ─► ibw2, vcm, outbuf, lock amplifier (fixed)
   vdd ─► vcm (rhigh divider, RC filter, follower) ─► Y2 of both FDNRs, RbL, lock masters, pin vcm
```

The IP holds no logic. The trim code is a static pin, set once per part, so there is no logic bench, no digital
flow and no logic fault. Every row is judged on transistor-level ngspice runs; the model bench also runs the
SystemVerilog model (model/venladder.sv) in Icarus Verilog against them.

## Results

Figures of the whole transistor-level filter on the plan-v4 cells (isolated-well followers, masters from the
slave's unit devices), the banded fdnr4 and the committed trim codes (11, 3 and 17), from the clean-clone `.ci/run`
of 849b71b, which read every figure below in 31.5 minutes on 8 cores; that run ended EXIT 2 only because the
gain-drift rows, now read on a converging lock emulation, were not yet in signoff/pending. The run of c813091, which
adds them, is named below the tables. Every bench starts its operating point from the nodesets of `make nodeset`.
Every cell is its schematic except fdnr4, which is extracted from its drawn layout (C only). Worst of tt_3v3_27,
ss_3v0_m40 and ff_3v6_85 unless the row names one corner.

| row | limit | worst figure | status | bench |
|---|---|---|---|---|
| passband edge at tt | 19.4 to 20.6 kHz | 19.99 kHz | met | ac |
| edge against the corner-scaled ladder | +-3 % | -0.08 % (ff) | met | ac |
| magnitude against the ladder, DC to 16 kHz | 0.5 dB | 1.36 dB (ss); 0.322 at tt, 0.325 at ff | not met | ac |
| attenuation at the zeros | 35 dB | 55.5 dB (ff, lower zero) | met | ac |
| yield within 1 dB, one code, -40 and 85 C | 0.95 | 0.97 at -40 C, 1.00 at 85 C (100 samples each) | met | yield |
| THD, 200 mVpp, 2 kHz, 3.0 V | -45 dBc | -77.2 dBc (ss); -90.8 at tt, -101.2 at ff | met | thd |
| supply current at tt | 200 uA | 100.3 uA | met | supply |
| 2 kHz gain against the ladder, tt | +-0.5 dB | -0.315 dB | met | tran |
| 2 kHz gain against the ladder, every corner | +-0.5 dB | -0.325 dB (ff) | met | tran |
| loop phase margin (lock and vcm) | 45 deg | 45.9 deg (ss) | met | stab |
| step response against the ladder, in % of its output step | 5 % | 6.17 % (ff); 4.09 at tt, 4.37 at ss | not met | step |
| start-up | 10 ms | 7.29 ms (ss) | met | startup |
| output offset at out, 3 sigma (stretch) | 15 mV | -164 / +178 mV (100 samples, tt) | not met | offset |
| output noise (stretch) | 150 uVrms | 588 uVrms (ff) | not met | noise |
| model edge against the transistors (model: model/venladder.sv) | +-2 % | +2.05 % (ff); +1.29 at tt, +1.48 at ss | not met | model |

The project adds rows of its own, from the same run:

| row | limit | worst figure | status |
|---|---|---|---|
| trim window, edge against the ladder on the committed code | -0.2 to +0.2 % | -0.080 % (ff); -0.005 at tt, +0.008 at ss | met |
| edge move from 3.0 to 3.6 V on the committed code | +-0.5 % | +0.97 % (ss); +0.64 at tt, +0.53 at ff | not met |
| start-up at 3.0 V, ff, 85 C | 10 ms | 2.70 ms | met |
| ADC acquisition from 0 V / from vdd | 200 ns | 166.5 / 52.8 ns | met |
| CC-CFA Rx over the port window, 3.0 V | 5 % | 1.25 % (ff, 85 C) | met |
| CC-CFA beta drop and Rx fall up to 1.3 times code 0's IB (ss, bcs rhigh, 3.0 V, 85 C) | 1 % / 0.25 | 0.57 % / 0.58 | met |
| lock amplifier mismatch | 0.4 % sigma | 0.195 % | met |
| common Rx of the lock under mismatch | 1.0 % sigma | 0.574 % | met |
| lock tracking, slave against R_lock | -5 to 0 % | -3.82 to -1.05 % | met |
| lock gate margin | 0.2 V | 0.91 V | met |
| slave against the law, -40 to 85 C (ss, 3.0 V, code 16) | +-0.3 % | -0.63 % | not met |
| chord factor, -40 to 85 C (ss, 3.0 V, codes 0, 16, 31) | +-0.15 % | +0.73 % (code 0) | not met |
| lock and vcm phase margin on 20 mismatch samples (ss, -40 C) | 45 deg | 45.5 deg | met |
| edge drift on one code, -40 to 85 C (ss, 3.0 V) | +-0.3 % | +0.42 % | not met |
| arm D mismatch, fdnr2 / fdnr4 | 1.5 % sigma | 1.33 / 1.02 % | met |
| arm Req mismatch, fdnr2 / fdnr4 | 2.5 % sigma | 1.89 / 2.20 % | met |
| gain product drift, -40 to 85 C (ss, 3.0 V), fdnr2 / fdnr4 | +-0.6 % | +0.70 / +0.70 % | not met |
| residual loop lag (ss, 3.0 V, -40 and 85 C), fdnr2 | -50 to 0 ns | -4.4 / -8.7 ns | met |
| residual loop lag (ss, 3.0 V, -40 and 85 C), fdnr4 extracted | -50 to 0 ns | -32.6 / -12.6 ns | met |
| Req over the port window, fdnr2 / fdnr4 | 2 % | 0.49 / 0.41 % | met |
| D over the port window, fdnr2 / fdnr4 | 2 % | 0.59 / 0.58 % | met |
| port offset, fdnr2 / fdnr4 | 62.5 mV sigma | 58.0 / 57.6 mV | met |

The clean-clone `.ci/run` of c813091 read the same figures and ended EXIT 0 in 38 minutes on 8 cores that other
jobs shared: 181 tests passed, fdnr SIGNOFF OPEN (its LVS, a tool row), venladder SIGNOFF OPEN with 35 of 44 rows
met and 2 of 2 faults caught. docs/datasheet.md is generated from that run's folder (`python3 docs/datasheet.py`
after the blocks deck of `make datasheet`).

fdnr4 is drawn as two banded CC-CFA blocks beside their capacitors (0.167 mm2, against 0.327 mm2 for the single
row), with Rc 10.0 um. The wiring on its high-impedance nets y1, z1, z2 and w1 is 27.1, 22.8, 25.4 and 35.2 fF
(`make wire-cap`, Metal2 to Metal5 alone), so w1 is still above its 30 fF wiring budget.

The drawn fdnr4 (signoff/fdnr.toml) is judged on DRC, extraction, the arm's D and Req on its extraction and its
layout fault. signoff's LVS refuses the isolbox of its isolated p-wells and stands open in signoff/pending, and netgen
run from the Makefile with a check of every drawn well against its isolbox stands in (`make lvs`). Every unmet figure stands in
signoff/pending with its cause.

Three faults are planted, each a patch that signoff applies to a copy (tests/faults/), and all three are caught: in
the layout, fdnr4's Z2 mirror swapped (the netgen match of `make lvs-own`, signoff/fdnr.toml); in circuits, a
segment dropped from the lock's +I_test stack (lock_tracking) and fdnr2's C2 drawn at fdnr4's size (trim_window).

`make trim` chose the committed codes: of the codes inside the window it keeps the one closest to the ladder's
response from DC to 16 kHz. On the single-row fdnr4 it kept ss code 3 (-0.17 %, 1.25 dB) over code 2 (+0.13 %,
1.67 dB), on which the yield row read 94 of 100 at -40 C; on the banded fdnr4 it keeps the same codes. `make
lock-codes` (docs/lock-codes.md, on d1b4913) balances all 32 codes at every corner from the operating point and from
a supply ramp. `make mc` on c813091 drew docs/mc_histogram.png: 97 and 100 of 100 samples within 1 dB at -40 and
85 C.

On the plan-v3 cells (before cbee146) `make model-check`, `make model-curve` (docs/model-records.md) and `make
crossings` were run, and their records still describe those cells. They were not run again on the plan-v4 cells.
The crossings' misses are in the design notes, section Crossings.

## Set up and run

```
make sim          # the main job: AC, step and 2 kHz transient of the whole filter, CORNER=tt_3v3_27 by default
bash .ci/run      # the tests: installs what the project uses, then runs `make test`
```

`make sim CORNER=ss_3v0_m40` (or `ff_3v6_85`) runs the same at another corner. signoff judges every row at the corner
that it is given, so benches/verdict.py reads its table and fails only on a failed simulation or on a missed row that
applies at that corner (edge_typ applies at tt_3v3_27 alone); it prints each row's figure and what it decided.

The project needs the sign-off command `signoff` on the PATH. It is the project's sign-off: its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands in signoff/pending.
It also needs ngspice, Icarus Verilog (iverilog, vvp) for the model, Python 3 with NumPy, pytest and matplotlib (the
datasheet's plots), the ihp-sg13g2 kit under `$PDK_ROOT`, Magic, netgen and KLayout, and KLayout's Python module for
layout/rules.py. `.ci/run` installs make and iverilog with apt where they are missing, and pytest, NumPy, klayout and
matplotlib with pip; without .ci/run, `python3 -m pip install matplotlib` is what `make datasheet` and `make mc`
need beyond the tests.

## Use

| command | what it does |
|---|---|
| `make nodeset` | the settled state of the whole filter at the end of a 20 ms start-up record at the three corners and at 3.0 V on tt and ff, written as the benches' nodesets in build/nodeset, and under the lock-loop top's names for its bench; every target that simulates runs it first |
| `make sim` | AC, step and 2 kHz transient of the whole filter at transistor level, `CORNER=tt_3v3_27` by default, judged at that corner by benches/verdict.py |
| `make test` | the measurement tests, the drawn fdnr4 and its rule measure, the nodesets, then `signoff run` whole on signoff/fdnr.toml and signoff/venladder.toml, then prints signoff/pending |
| `make fdnr-layout lvs pex` | draws fdnr4 in Magic (layout/fdnr4.tcl), runs Magic's DRC, the kit's KLayout DRC, signoff's LVS (open: it refuses the isolbox, signoff/pending) and in its place netgen against the schematic without its isolbox with the check of every isolated well (`make lvs-own`, layout/isowell_check.py), then extracts it (C only) with the wells' isolbox added |
| `make layout-rules` | measures LU.b and the wide-metal spacing rules on the drawn fdnr4 (layout/rules.py) |
| `make isowell-trial` | draws one follower stack in its own isolated p-well (layout/isowell.tcl) and runs Magic's DRC, the kit's KLayout DRC, netgen run from the Makefile and the box check (layout/isowell.toml, outside signoff/, which CI does not run) |
| `make trim` | the trim search at every corner, the corners in parallel: from the committed code one code at a time towards the ladder's edge, then of the codes inside the window the one closest to the ladder's response from DC to 16 kHz; rewrites trim/codes.inc |
| `make mc` | the fixed-seed mismatch run: 100 samples at 3.0 V on the slow corner's code, at -40 and 85 C; draws docs/mc_histogram.png, then judges the yield row (Error 1 while it is missed) |
| `make lock-codes` | the lock alone on all 32 codes at each corner, from the operating point and from a supply ramp (about 160 core-minutes, outside CI); writes docs/lock-codes.md, failures too |
| `make cells` | the cell benches at the typical and slow corners |
| `make model-check` | the model bench at the three corners in parallel: the model's edge, the transistors' edge and their difference |
| `make model-curve` | the model's records too long for CI: the edge for all 32 codes at each corner (codes 3, 16 and 28 against the transistors) and the committed code at -40 and 85 C at ss; writes docs/model-records.md and docs/model_ends.png |
| `make crossings` | every cell bench and the filter's ac at the crossings outside the three corners (benches/crossings.toml) |
| `make datasheet` | docs/datasheet.md and its plots (docs/datasheet.py): reads the whole sign-off run in build/signoff/venladder (runs it if absent), runs the filter benches where that run lacks a plot's record and the blocks deck (block currents, levels) at the three corners |

signoff's configuration kind "models" does not check that the corners are there, that the blocks are transistors, or
that a figure comes from a simulation. Every bench here is an ngspice deck of the whole transistor-level filter (or a
command that runs one), at the corner that signoff passes, and prints the figures that the rows judge.

## Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: cccfa, fdnr2, fdnr4, rxlock, idac5, bias, vcm, outbuf, and the top cell venladder |
| benches/ | the filter benches (decks), their shared parts in benches/common, the figure script, the trim search, the model bench (model.py), the row verdict of `make sim` (verdict.py), the blocks deck and run readers of the datasheet |
| benches/cells/ | cell benches, which no row of the specification uses |
| model/ | venladder.sv, the real-number state-space model of the filter, and its step bench venladder_tb.sv |
| meas/ | passband edge, zero finder, deviation, THD and settling measurements; tests in tests/ |
| layout/ | the fdnr4 layout script, its GDS finishing and picture scripts, and rules.py (LU.b, wide-metal spacing) |
| trim/ | codes.inc, written by `make trim` |
| signoff/ | venladder.toml (the filter, kind models), fdnr.toml (the drawn fdnr4, kind analog), the locked venladder.limits.toml, and pending |
| doc/ | design_review.rst, the review of the plan and the cases that came from it |
| docs/ | the datasheet and its generator (datasheet.py, plots.py), the model's records, design notes, plots |
