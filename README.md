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

Figures of the whole transistor-level filter on the committed trim codes (10, 3 and 15), from the clean-clone
`.ci/run` of 34d4ad7 (EXIT 0 in 27 minutes on 8 cores: fdnr SIGNOFF PASS, venladder SIGNOFF OPEN with 24 of 39 rows
met and both faults caught; 167 tests passed); the rows that no bench change touched read as in `make signoff` on
127e057. Every bench starts its operating point from the nodesets of `make nodeset`. Every cell is its
schematic except fdnr4, which is extracted from its drawn layout (C only). Worst of tt_3v3_27, ss_3v0_m40 and
ff_3v6_85 unless the row names one corner; the datasheet (docs/datasheet.md) gives every corner.

| row | limit | worst figure | status | bench |
|---|---|---|---|---|
| passband edge at tt | 19.4 to 20.6 kHz | 20.13 kHz | met | ac |
| edge against the corner-scaled ladder | +-3 % | +0.74 % (ss) | met | ac |
| magnitude against the ladder, DC to 16 kHz | 0.5 dB | 2.32 dB (ss); 0.313 at tt, 0.316 at ff | not met | ac |
| attenuation at the zeros | 35 dB | 57.2 dB (ss, lower zero) | met | ac |
| yield within 1 dB, one code, -40 and 85 C | 0.95 | 0.93 at -40 C, 0.81 at 85 C (100 samples each) | not met | yield |
| THD, 200 mVpp, 2 kHz, 3.0 V | -45 dBc | -66.4 dBc (ss) | met | thd |
| supply current at tt | 200 uA | 125.9 uA | met | supply |
| 2 kHz gain against the ladder, tt | +-0.5 dB | -0.308 dB | met | tran |
| 2 kHz gain against the ladder, every corner | +-0.5 dB | -0.316 dB (ff) | met | tran |
| lock loop phase margin | 45 deg | 63.7 deg (ss) | met | stab |
| step response against the ladder, in % of its output step | 5 % | 5.39 % (ss); 3.89 at tt, 4.24 at ff | not met | step |
| start-up | 10 ms | 6.73 ms (ss) | met | startup |
| start-up at 3.0 V, ff, 85 C (project row) | 10 ms | 2.46 ms | met | startup |
| output offset at out, 3 sigma (stretch) | 15 mV | -225 / +214 mV (100 samples, tt) | not met | offset |
| output noise (stretch) | 150 uVrms | 871 uVrms (ff) | not met | noise |
| model edge against the transistors (model: model/venladder.sv) | +-2 % | +0.85 % (ss); +0.71 % at tt, +0.73 % at ff | met | model |

Since 23efcd6 the passband row is judged from DC to 16 kHz as it reads, and the step row against the ladder's own 50 mV output step (the same figures in `signoff sim` of those benches on 23efcd6 and in the run above); before, they had judged DC to 0.8 of each corner's ladder edge and the 100 mV input step (0.316 dB and 2.69 %).

The project adds rows of its own, from the same run:

| row | limit | worst figure | status |
|---|---|---|---|
| trim window, edge above the ladder on the committed code | +0.6 to +1.0 % | +0.67 % (tt) | met |
| ADC acquisition from 0 V / from vdd | 200 ns | 167 / 53 ns | met |
| CC-CFA Rx over the port window, 3.0 V | 5 % | 25.6 % (ff, 85 C) | not met |
| lock amplifier mismatch | 0.4 % sigma | 0.093 % | met |
| common Rx of the lock under mismatch | 1.0 % sigma | 1.18 % | not met |
| lock tracking, slave against R_lock | -5 to 0 % | -2.81 to -1.84 % | met |
| lock gate margin | 0.2 V | 0.99 V | met |
| lock phase margin on 20 mismatch samples (ss, -40 C) | 45 deg | 63.0 deg | met |
| edge drift on one code, -40 to 85 C (ss, 3.0 V) | +-0.3 % | -2.31 % | not met |
| arm D mismatch, fdnr2 / fdnr4 | 1.5 % sigma | 1.10 / 1.27 % | met |
| arm Req mismatch, fdnr2 / fdnr4 | 2.5 % sigma | 1.67 / 2.22 % | met |
| gain product drift, -40 to 85 C (ss, 3.0 V), fdnr2 / fdnr4 | +-0.6 % | -3.65 / -3.66 % | not met |
| residual loop lag (ss, 3.0 V, -40 and 85 C), fdnr2 | -50 to 0 ns | -35.6 / -14.2 ns | met |
| residual loop lag (ss, 3.0 V, -40 and 85 C), fdnr4 extracted | -50 to 0 ns | -57.5 / +7.8 ns | not met |
| Req over the port window, fdnr2 / fdnr4 | 2 % | 12.2 / 12.2 % (ff, 85 C) | not met |
| D over the port window, fdnr2 / fdnr4 | 2 % | 80.5 / 68.9 % (ff, 85 C) | not met |
| port offset, fdnr2 / fdnr4 | 62.5 mV sigma | 74.4 / 74.1 mV | not met |

The drawn fdnr4 (signoff/fdnr.toml) ends SIGNOFF PASS in the same run: DRC, LVS, extraction, the arm's D and Req on
its extraction and its layout fault. Every unmet figure stands in signoff/pending with its cause.

Three faults are caught, each a patch that signoff applies to a copy (tests/faults/): in the layout, fdnr4's Z2
mirror swapped (lvs, signoff/fdnr.toml); in circuits, a segment dropped from the lock's +I_test stack (lock_tracking
-12.7 to -11.6 %, limit -5 to 0 %) and fdnr2's C2 drawn at fdnr4's size (trim_window +2.75 to +3.10 %, limit +0.6 to
+1.0 %), each outside its limit at all three corners in the same run. The model bench on the C2 copy shows the
moved figure: at tt the model's D2 falls 9.7 % and its edge moves from 20.27 to 20.74 kHz (transistors 20.13 to
20.60 kHz).

`make sim CORNER=ss_3v0_m40` on bb1a9f5 ran in one minute with the nodesets made and ended with exit 0: every row
that applies at ss is met, and edge_typ (12.57 kHz there) is printed as set for tt_3v3_27 only. From a fresh clone of
c4ffb53, `make model-check` (8.2 minutes) printed the model's edge +0.71, +0.85 and +0.73 %
from the transistors' at tt, ss and ff, and `make mc` drew docs/mc_histogram.png (93 and 81 of 100 samples within
1 dB at -40 and 85 C) and ended with Error 1 on the yield row, as it does while that row is open. `make model-curve`
records the model's trim curve, its three transistor checks and the temperature ends in docs/model-records.md; at
ff_3v6_85 the lock holds codes 0 to 26 only, and codes 27 to 31 sit on a second balance (signoff/pending).

`make crossings` (the four crossings outside the signed-off corners, no row gating) was run once on the plan-v3 cells, on a commit that is not in the history; its
misses are recorded in the design notes, section Crossings: the edge at +3.52 % at ss_3v6_m40 on the code trimmed
at 3.0 V, the cell's follower gain at 0.41 at ss with low-resistance passives hot, and fdnr4's lag at up to +107 ns
where rhigh is low.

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
| `make nodeset` | the operating point of the whole filter at the three corners (a 20 ms transient where Newton fails), written as the benches' nodesets in build/nodeset, and under the lock-loop top's names for its bench; every target that simulates runs it first |
| `make sim` | AC, step and 2 kHz transient of the whole filter at transistor level, `CORNER=tt_3v3_27` by default, judged at that corner by benches/verdict.py |
| `make test` | the measurement tests, the drawn fdnr4 and its rule measure, the nodesets, then `signoff run` whole on signoff/fdnr.toml and signoff/venladder.toml, then prints signoff/pending |
| `make fdnr-layout lvs pex` | draws fdnr4 in Magic (layout/fdnr4.tcl), runs Magic's DRC, the kit's KLayout DRC, signoff's LVS (open: it refuses the isolbox, signoff/pending) and in its place netgen against the schematic without its isolbox with the check of every isolated well (`make lvs-own`, layout/isowell_check.py), then extracts it (C only) with the wells' isolbox added |
| `make layout-rules` | measures LU.b and the wide-metal spacing rules on the drawn fdnr4 (layout/rules.py) |
| `make isowell-trial` | draws one follower stack in its own isolated p-well (layout/isowell.tcl) and runs Magic's DRC, the kit's KLayout DRC, netgen by hand and the box check (layout/isowell.toml, outside signoff/, which CI does not run) |
| `make trim` | the trim search at every corner, the corners in parallel: from the committed code one code at a time towards the ladder's edge; rewrites trim/codes.inc |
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
