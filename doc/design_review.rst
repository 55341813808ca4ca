Design review
=============

The plan was reviewed twice by reading, before any circuit existed. The first review (findings F1 to F10) changed the
plan to its second version; the second review raised cases 1 to 5 against that version. The table gives each failing
case, its severity, the fix or the reason for none, the bench or run that covers it, and the figure seen there.

Figures are schematic figures of transistor-level runs (``signoff sim`` at the named corner, or ``signoff run`` in
CI). Cell-bench figures were read from the benches under benches/cells at tt_3v3_27 and ss_3v0_m40, and at 3.0 V,
85 C where the row says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 18 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - figure seen
   * - F1
     - the plan-v1 FDNR wiring gives Zin = Rx1 - Z1 Z2 / Rx2, which latches at power-up
     - fatal
     - the paper's wiring: Y2 at vcm, W1 drives X2, W2 drives Y1
     - fdnr bench: sign of Re Zin below crossover, decay of a kick into 10 MOhm // 80 pF
     - sign_ok = 1 and decay_ok = 1 for fdnr2 and fdnr4 at tt and ss
   * - F2
     - one master cell cannot lock Rx: its X-Y shift swamps I_test Rx
     - major
     - twin masters with +I_test and -I_test; the amplifier compares their X difference with the drop of I_dac / 2
       across the lock resistor
     - every filter bench prints lock_err_pct and voids a run with the amplifier railed; rxlock bench
     - lock error 0.005 % at tt and ss, 0.007 % at ff without mismatch. Under mismatch the twins' own X-Y offsets
       differ by about 9 mV sigma against 2 I_test Rx of 33 to 44 mV, so the locked IB spreads widely: the twin
       mismatch budget of 0.3 % is not met (see case 3 and the yield row)
   * - F3
     - NMOS body effect gives beta about 0.83 and D about 1.45 times design
     - major
     - C1 and C2 scaled by the measured gain product; PMOS wells on their sources
     - cccfa bench (alpha, beta, gamma); fdnr bench (D against design)
     - beta 0.813, gamma 0.815 at tt; D error -0.22 % (fdnr2) and -0.21 % (fdnr4) at tt, +1.8 % at ss
   * - F4
     - every buffer biased from the lock's IB costs about 300 uA and swings 3.4 times over temperature
     - major
     - only ib1, ib2 and ibw1 follow the lock; ibw2, vcm, outbuf and the lock amplifier run from iref
     - supply bench; bias bench at -40 and 85 C
     - 126.6 uA at tt_3v3_27 (limit 200 uA)
   * - F5
     - the Z1 mirror imbalance into the 10 MOhm bleeder path gives port offsets of 100 to 170 mV (1 sigma)
     - major
     - long Z1 mirrors (L = 32 um, two in series); a DC servo on the ports is kept open
     - offset bench (n5 and both ports, mismatch samples); cccfa bench at the window's ends
     - n5 offset 286 mV at 3 sigma over 100 samples at tt; with the twin masters' mismatch (F2) the yield row
       fails (see signoff/pending)
   * - F6
     - the FDNR loop's stage lags raise the Q of the 19.9 kHz pair; 1 us of lag oscillates
     - major
     - Rx2 + Rw1 = 100 kOhm, cells at Vov about 0.25 V, an rhigh lead resistor Rc in series with C1 and C2
     - fdnr bench prints the residual loop lag; ac rows
     - residual lag +16 ns at tt, -29 ns at ss, +37 ns at ff (270 ns without Rc)
   * - F7
     - PMOS source-follower W buffers park Z one Vsg below Y, where Rz collapses
     - major
     - W as a translinear class-AB follower with no level shift
     - cccfa bench (Z-Y shift, Rz at the window's ends)
     - Z-Y shift -2.4 mV at tt; Rz 1.8e10 Ohm at tt and at least 6.4e9 Ohm at the window's ends
   * - F8
     - the bleeders' end capacitance and a follower gain of 0.98 take 0.67 dB of the 0.5 dB passband row
     - major
     - bleeders of rhigh at w = 0.5 um; follower with its well on its source, gain at least 0.99
     - ac row passband_dev; outbuf bench gain
     - passband deviation 0.318 dB at tt, 0.326 dB worst over the corners; outbuf gain 0.9955
   * - F9
     - one-sided edge error and nearest-code trim leave the yield row short
     - major
     - LSB 0.5 %, span +-7.75 %; the trim target is an edge 0.3 to 1.2 % above the ladder's
     - trim search (make trim); project row trim_window; yield row
     - codes 13, 9 and 19 put the edge at +0.72, +0.69 and +0.74 %; yield 11 of 100 samples at each end, not met
       (see F2 and F5)
   * - F10
     - Z1 mirror noise into the port node gives about 100 uVrms alone
     - minor (stretch row)
     - counted in the budget; long Z1 mirrors
     - noise bench
     - 813 uVrms at tt, 645 to 1029 uVrms over the corners: the stretch row is missed and its contributors are not
       yet separated

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 18 24

   * - case
     - failing case
     - severity
     - fix or state
     - covered by
     - figure seen
   * - 1
     - at ss, 3.0 V, 85 C the X branch and the Z1 mirrors leave no headroom for the port window
     - major
     - still open: wide-swing cascoded Z mirrors close a +-0.3 V window everywhere; +-0.4 V fails at the top hot
     - project row cell_window (cccfa bench, 3.0 V, -40 and 85 C, every corner)
     - Rx moves 12.5 % at ss and 26.7 % at ff, 3.0 V, 85 C, at vcm + 0.4 V (limit 5 %)
   * - 2
     - a DC servo that pulls the port to vcm removes the filter's DC response too
     - major
     - no servo is built; if one is added, it compares the port with a replica bleeder divider from in to vcm
     - none yet
     - none
   * - 3
     - the lock's 0.4 % budget leaves about 0.1 mV for all input offsets
     - major
     - still open: the amplifier's pair (2400 um2 a side), fold sinks and top mirror give about 0.2 mV; the twin
       masters, at about 9 mV sigma, are far outside the budget and need another lock scheme or master cell
     - project row lock_mismatch (sigma of ac.lock_err_pct over mismatch samples)
     - amplifier part: sigma 0.72 % at tt over 20 samples (limit 0.4 %); the row does not hold the masters' part
   * - 4
     - the edge rows were measured on a freshly searched code, not the committed one
     - major
     - fixed: only make trim searches; every bench reads trim/codes.inc, and the ac bench judges the committed code
     - project row trim_window (ac.edge_err_pct within 0.3 to 1.2 %)
     - +0.72, +0.69 and +0.74 % at tt, ss and ff
   * - 5
     - the ADC's sampling capacitor, precharged to 0 V or vdd, makes the follower slew far longer than 50 ns
     - major
     - the acquisition time is published as a port condition (200 ns); 50 ns would take about 120 uA more
     - outbuf bench with a transmission gate and 2 pF at 0 V and at vdd; project rows acquisition_low and
       acquisition_high
     - 149 to 182 ns from 0 V, 47 to 64 ns from vdd, over the corners and 3.0 V, 85 C

Review of plan v3
-----------------

Figures are from ``make test`` on commit c2d2040 (``signoff run signoff/venladder.toml``), or from the run that a
row names.
"Schematic" marks runs on the schematic cells, "extracted" runs with fdnr4 taken from its layout. The yield row,
which adds these budgets up, read 93 of 100 samples at -40 C and 81 of 100 at 85 C in that run (limit 95, open), as in the clean-clone run of
8d72f2f.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 18 24

   * - id
     - failing case
     - severity
     - fix or state
     - covered by
     - figure seen
   * - R1
     - the plan-v2 amplifier balances at most 66 mV against a twin difference of 140 to 190 mV
     - fatal
     - amplifier redesigned: at balance the pair carries only its tails and the lock current runs through
       Rs = 2 R_lock = 197.7 kOhm; tails 0.3 uA at 792 um2, fold sinks 0.45 uA at L = 200 um
     - rxlock and lockrx benches; project row loop_stability_mismatch (stab, 20 samples, ss_3v0_m40)
     - twin difference 132 to 196 mV over the corners and both temperature ends; lock error sigma 0.093 % over 20
       samples at tt (schematic); phase margin 63.0 to 64.4 deg over 20 samples at ss_3v0_m40
   * - R2
     - a trim target at +0.3 % leaves no room for negative drift; 1 % of edge drift or 37 ns of lag alone costs
       7 to 28 points of yield
     - major
     - trim window +0.6 to +1.0 %; project rows edge_drift and fdnr2/fdnr4_loop_lag
     - trim search (make trim); drift bench; fdnr bench at ss, 3.0 V, -40 and 85 C
     - codes 10, 3 and 15 at +0.671, +0.739 and +0.685 % (fdnr4 extracted); edge drift -2.31 % (limit +-0.3 %, open;
       -2.43 % before fdnr4's Rc went to 8.6 um); lag -35.6 / -14.2 ns (fdnr2, schematic) and
       -57.5 / +7.8 ns (fdnr4 extracted, Rc 8.6 um; open) at -40 / 85 C
   * - R3
     - a fixed I_test makes I_test/IB swing from 2.4 to 0.5 over temperature; IB = 0 is a resting state
     - major
     - I_test, the source current and I_dac all come from the tracking line; start-up path from iref and an IB
       limit of 3 uA against the second balance at ff, 3.0 V, 85 C
     - rxlock bench; startup row; lockrx rows lock_tracking and lock_gate_margin (every corner); fault
       short_test_mirror
     - Rx law error 0.04 to 0.08 %; start-up 164 to 196 us in the cell bench, settle 6.73 ms (ss) and 2.51 ms
       (ff) in the filter; lock_tracking -2.81 to -1.84 % at the three corners (limit -5 to 0 %)
   * - R4
     - the gain product drifts about 4 % from -40 to 85 C at ss, 3.0 V
     - major
     - still open: the followers' sources are in saturation at vcm at both ends; the drift is the NMOS body
       effect (gmb/gm 0.256 to 0.276 on M1). An NMOS with its bulk on its source in an isolated p-well is the fix
       left
     - project rows fdnr2_gain_drift and fdnr4_gain_drift (fdnr bench, ss, 3.0 V)
     - -3.65 % (fdnr2, schematic) and -3.66 % (fdnr4 extracted), limit +-0.6 %
   * - R5
     - masters of 40 times the area carry 40 times the current
     - major
     - each master is its own k = 1 input cell with W and L x7 as 7 um segments, at the k = 1 current
     - rxlock bench supply; lockrx row lock_common_mismatch
     - lock, bias and DAC draw 31.7 uA at tt (32.4 before); common Rx 1.184 % sigma over 20 samples at tt (limit
       1.0 %, open)
   * - arm
     - one arm's own mismatch: D within 1.5 % and Req within 2.5 % sigma
     - major
     - every loop, follower, bias and W-buffer device is two unit devices in series (four times the area);
       Z mirrors longer (fdnr2 cell 1 lz = 40, both cells 2 lz = 16); Rc retuned
     - project rows fdnr2/fdnr4_d_mismatch and _req_mismatch (fdnr_mismatch bench, 20 samples, tt)
     - D 1.10 / 1.27 %, Req 1.67 / 2.22 % sigma over 20 samples (fdnr2 schematic / fdnr4 extracted)
   * - window
     - the 4-sigma port offset must fit a window where Rx and D move 2 % or less
     - major
     - still open: longer Z1 mirrors bring the cell's port offset to 40 / 35 mV sigma, but D moves far more than
       2 % over +-0.25 V at ss; the port servo is not built
     - project rows fdnr2/fdnr4_window_req and _window_d (fdnr bench); port offset rows on the offset bench
     - worst at ff, 85 C, 3.0 V: D moves 80.5 % (fdnr2) and 68.9 % (fdnr4), Req 12.2 and 12.2 %, and no corner is
       within 2 %; port offset 74.4 / 74.1 mV sigma at na / nb over 100 samples (limit 62.5 mV)
   * - layout
     - the drawn fdnr4 must pass DRC in Magic and KLayout and match the schematic in netgen
     - major
     - layout/fdnr4.tcl from the kit's generators: common-centroid Z mirrors and translinear stacks with dummies,
       6 x 6 MIM units a capacitor, a guard ring on every MOS; layout/rules.py measures LU.b and the wide-metal
       spacing rules
     - signoff/fdnr.toml (drc, lvs, pex, rows arm_d and arm_req, fault fdnr4_mirror_swap); make layout-rules
     - 0 errors in Magic and KLayout, 124 devices match, 227,994 um2; D +2.21 / +4.02 / +1.05 % and Req +0.20 /
       +0.07 / +1.24 % at tt / ss / ff (extracted, Rc 8.6 um, ``signoff run signoff/fdnr.toml``); LU.b and wide-metal
       spacing 0 violations
   * - noise
     - the noise bench must name its largest contributors
     - minor (stretch row)
     - the bench prints the five largest from ngspice's noise summary, each device the root-sum-square of its parts,
       and fails unless the devices add up to the total (the kit's own line for a device is not its noise)
     - noise bench (noise_top1 to noise_top5); tests/test_noise.py
     - recomputed from the noise summaries of ``make signoff`` on 127e057: at tt two Z1 mirror devices of fdnr2's
       first cell at 255.9 uVrms each, two devices of fdnr4 at 191.5, then fdnr2's at 180.7 uVrms, mostly flicker,
       of 694 uVrms in all; the devices add up to the total within 0.0001 % at every corner (fdnr4 extracted)
   * - op
     - the lock has no Newton operating point, so every run started from 1 ms of transient, and the filter's bleeder
       network had not settled by then
     - major
     - fixed: ``make nodeset`` writes each corner's settled levels (a 20 ms transient op of the whole filter and of
       the lock-loop top) as nodesets, and every bench starts Newton from them; the step still comes 6 ms in
     - step row (every corner); trim search; signoff's note on each bench that still takes the transient fallback
       (thd at tt, 3.0 V; lockrx)
     - step error 20.9 % at tt with the step 1 ms in on the 1 ms point (clean-clone run of 511e569); on the
       nodesets 1.95 / 2.69 / 2.12 % at tt / ss / ff, tt edge +0.415 % on code 11 where the 1 ms point read
       +0.735 %, so tt moved to code 10; ``make test`` 15.5 minutes against 77.6 (fdnr4 extracted, c2d2040)
   * - model
     - the real-number model must give the transistor filter's edge within 2 % at every corner, on parameters that
       block decks measure at that corner
     - major
     - model/venladder.sv holds the C-R-D network, a capacitance on every node and each arm as
       Req + (1 - s tau) / (s^2 D); the model bench measures the passives, both arms on the emulated lock, the
       follower and vcm, and the lock's unit Rx on the committed code, and runs the whole filter's ac on that code
     - row model_edge (model bench, every corner); ``make model-check``; ``make model-curve`` (all 32 codes)
     - model above the transistors by +0.71 / +0.85 / +0.73 % at tt / ss / ff (20.271 against 20.128 kHz at tt),
       ``make signoff`` on 127e057 (the same in ``signoff sim`` of the model bench), fdnr4 extracted
   * - fault b
     - a slip in a cell that moves a figure of the model must be caught at every corner
     - major
     - fault fdnr2_c2_size: fdnr2's C2 drawn at fdnr4's size (157.18 um square for 165.39 um)
     - [[fault]] judged by the project row trim_window; model bench on the patched copy
     - caught by trim_window at all three corners in the faults check of ``make signoff`` on 127e057: edge
       +3.01 / +2.75 / +3.10 % above the ladder at tt / ss / ff on the committed codes (window +0.6 to +1.0 %);
       at tt the model's D2 / Rx falls from 3.093e-21 to 2.794e-21 (-9.7 %) and its edge moves from 20.271 to
       20.744 kHz, the transistors' from 20.128 to 20.595 kHz (model bench on the patched copy)
   * - balance
     - the lock must hold every code at every corner
     - major
     - closed on the plan-v4 lock (centred source current, masters from the slave's units, start-up pull-down):
       every code balances at every corner from the op and from a supply ramp. benches/common/lock.inc still voids a
       run more than 1 % off the balance
     - ``make lock-codes`` (docs/lock-codes.md); the lockrx bench's ramps on codes 0, 31 and the committed code in
       CI; lock_err_pct in every filter bench
     - lock error -29 % and unit Rx 49.0 kOhm on codes 27 to 31 at ff on the plan-v3 lock (``make model-curve`` on
       40b9cea); all 32 codes within 0.009 % at tt, 0.004 % at ss and 0.006 % at ff from both starts (``make
       lock-codes`` on d1b4913)

Review of the second landing and of plan v4
-------------------------------------------

Figures marked 23efcd6 are from ``signoff sim`` of the named bench on that commit, on the plan-v3 cells (schematic,
fdnr4 extracted). Figures marked cbee146 are from ``signoff run`` on the working tree of that commit, the plan-v4
cells, masters and isolated-well fdnr4 in the design (schematic, fdnr4 extracted), on the committed codes 10, 3
and 15. Figures marked cab10df are from the clean-clone ``.ci/run`` of that commit, the same cells on the codes
11, 3 and 17 that ``make trim`` chose. Figures marked 6cbec06, 3f2ed69, 4f55bec or 64d75bb are bench figures from
those commits of the history.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 18 24

   * - id
     - failing case
     - severity
     - fix or state
     - covered by
     - figure seen
   * - L1
     - the passband row judged DC to 0.8 of the corner-scaled ladder's edge (9.98 kHz at ss), not DC to 16 kHz
     - major
     - fixed in the bench: pass_dev_db covers DC to 16 kHz at every corner; the scaled band is printed beside it
       and judges nothing. The row is now missed at ss and stands in signoff/pending
     - row passband_dev (ac bench, every corner); tests/test_figures.py
     - 2.32 dB at ss against 0.5 dB (0.311 dB on the old band), 0.313 dB at tt, 0.316 dB at ff (23efcd6); 1.25 dB
       at ss with the edge -0.17 % from the ladder on the plan-v4 cells (cbee146, cab10df); 1.67 dB on ss code 2
       with the edge +0.13 % (4f55bec)
   * - L2
     - a lock on its second balance passed the start-up row, whose figure is out settling to its own end
     - major
     - the startup bench voids a run that ends more than 1 % off the lock's balance or with out more than 5 mV from
       the operating point's level; project row startup_fast_3v0 at ff, 3.0 V, 85 C
     - rows startup and startup_fast_3v0 (startup bench)
     - 4.21 / 6.73 / 2.51 ms at tt / ss / ff and 2.46 ms at ff, 3.0 V; lock error within 0.006 % and out within
       0.004 mV of the op at the end of every record (23efcd6); 4.63 / 7.29 / 2.77 ms (cab10df), where the ff,
       3.0 V run was voided on a reference op without nodesets at 3.0 V; 2.70 ms with them (64d75bb)
   * - L3
     - the step row divided by the 100 mV input step, not by the ladder's 50 mV output step
     - major
     - fixed in the bench: the divisor is the ladder's final value less its initial one. The row is missed at ss
       and stands in signoff/pending
     - row step_stability (step bench); tests/test_figures.py
     - 3.89 / 5.39 / 4.24 % at tt / ss / ff against 5 % (23efcd6); 3.90 / 4.28 / 5.83 % on the plan-v4 cells
       (cbee146); 4.19 / 4.28 / 6.37 % on codes 11, 3 and 17 (cab10df)
   * - L4
     - ss with bcs rhigh, 3.0 V, 85 C: beta 0.41; the IB clamp sits above the cell's failing current
     - major
     - the plan-v4 cell, now in the design, keeps beta within 0.56 % up to 1.54 uA (1.3 times code 0's largest IB)
       with its knee rows; the clamp (3 uA x iref_scale) still sits above the new cell's 1 % beta knee (2.15 uA at
       ss with bcs rhigh, 2.85 uA at ff), and 2 uA x iref_scale is the proposal, not yet made
     - rows cell_knee_beta and cell_knee_rx on the cccfa bench (cbee146)
     - beta drop 0.56 %, Rx fall 0.58 at ss, 3.0 V, 85 C; cell window 13.9 % at vcm - 0.4 V at the ss, bcs, 85 C
       crossing (not a row) (6cbec06)
   * - L5
     - ss, -40 C yield leg: all failures edge-high, a cold deviation baseline 0.24 dB above the hot one
     - major
     - the yield row is met on the plan-v4 cells (attempt 4). On the ss code 2 that the nearer-edge search first
       chose, it fell to 0.94 at -40 C; the search now keeps, of the codes inside the window, the one closest to
       the ladder's response up to 16 kHz (code 3). Past the edge at ss the filter sits about +1.5 dB above the
       ladder (a lower Q of the pole pair next to the edge), which the cold leg's edge-high failures share. The
       comparison of fdnr4's schematic and extraction at ss, -40 C was not run
     - yield row; ac bench; tests/test_trim.py
     - 0.97 at -40 C (failing samples edge -2.53, -2.16 and +1.51 %) and 1.00 at 85 C, edge mean -0.16 and +0.67 %
       (cbee146, and 0.97 / 1.00 again in cab10df); 0.94 / 1.00 on ss code 2 (4f55bec)
   * - L6
     - the edge moves 2.8 % from 3.0 to 3.6 V on one code at ss, -40 C; +3.52 % at the ss_3v6_m40 crossing
     - major
     - the supply row is built (edge_supply, every corner, one ngspice run a supply from nodesets at both supply
       ends) and missed: without body effect the move fell to about a third. The port window's share (vcm = 0.45
       vdd moves the ports 0.27 V) is the likely rest and was not separated; the cell or vcm fix is not made
     - row edge_supply (supply_edge bench)
     - +0.65 / +0.84 / +0.53 % at tt / ss / ff against +-0.5 % (64d75bb working tree, single-row fdnr4)
   * - L7
     - the common Rx spread of the lock is 1.18 % against 1.0 %
     - major
     - masters of seven of the slave's unit devices in parallel and fourteen in series, now in the design
     - row lock_common_mismatch (lockrx bench, 20 samples, tt)
     - 1.18 % on the plan-v3 masters (b3ead16); 0.574 % on the plan-v4 masters (cbee146)
   * - R6
     - I_test = 2 IB moves the chord factor 1.6 to 1.8 % with temperature
     - major
     - I_test = IB kept. Code 31's chord reference read 2e-5 at ss, -40 C because the ac's own op found the dead
       state after a ramped transient op; such a point now runs again from nodesets made from its op. The row is
       missed and stands in signoff/pending
     - rows lock_chord_drift and lock_track_drift (lockrx_temp bench, one ngspice run a point)
     - +0.73 % on code 0 and +0.69 % on code 16 against +-0.15 % (3f2ed69); +0.73 / +0.69 / +0.66 % on codes 0,
       16 and 31, slave against the law -0.63 % (cab10df)
   * - R7
     - without body effect both Z nodes of an arm leave vcm by up to two offsets
     - major
     - the offset is cancelled in the cell by sizing (NMOS 2/3 um, PMOS 13.8/3 um, M2 = M1, M4 = M3); Y and vcm
       stay where they were
     - cccfa and fdnr benches print X, Z and drain levels (6cbec06)
     - X - Y +43 mV cold to -54 mV hot; Z1 within 2 mV of vcm, Z2 within 88 mV at ss and ff, 3.0 and 3.6 V
   * - R8
     - a knee between 0.53 and 0.75 uA puts the low codes on a second balance
     - major
     - as L4: M2's drain room is 0.69 V or more at every corner end, and beta holds up to 1.54 uA
     - rows cell_knee_beta and cell_knee_rx (6cbec06)
     - as L4
   * - R9
     - isolated wells add 36 to 46 fF a net and slow n1 and n1w; 30 fF of wiring cannot hold w1
     - major
     - the isolbox is in the cell's schematic at the drawn box's size; Rc 10.1 um (fdnr2, schematic) and 10.0 um
       (fdnr4, on the extraction of the banded layout: two CC-CFA blocks beside their capacitors, the Z nodes and
       their leads in one band). signoff's LVS refuses the isolbox (signoff/pending, a tool row); netgen run from the
       Makefile and the box check stand in
     - rows fdnr2_loop_lag and fdnr4_loop_lag (fdnr_mismatch, ss, -40 and 85 C); make lvs; make wire-cap
     - fdnr2 -12.0 / -11.0 ns, fdnr4 -47.5 / +3.9 ns extracted (cbee146); drawn wells 54 to 90 fF (6cbec06). On the
       banded fdnr4 (0.167 mm2 against 0.327 mm2, Rc 10.0 um) and the converging lock emulation: fdnr2 -4.4 /
       -8.7 ns, fdnr4 -32.6 / -12.6 ns; wiring of y1, z1, z2, w1 27.1, 22.8, 25.4 and 35.2 fF, so w1 still misses
       30 fF (849b71b)
   * - R10
     - a trim target of +0.6 to +1.0 % costs 0.75 to 1.24 dB at 16 kHz at ss
     - major
     - the trim window is now -0.2 to +0.2 %, and the codes that `make trim` chose (11, 3 and 17) are committed;
       the C2 fault is caught on them again. The passband row at ss stays missed on the response's shape past the
       edge, not on the edge (signoff/pending, passband_dev)
     - rows passband_dev and trim_window; the C2 fault
     - committed codes +0.233 / -0.172 / +0.660 % at tt / ss / ff on codes 10, 3 and 15 (cbee146); -0.018 /
       -0.172 / -0.002 % on codes 11, 3 and 17, faults 2 of 2 caught (cab10df)
   * - smaller
     - the offset was read at n5; supply current at the op; the vcm loop on a replica with ideal bias; the
       acquisition level 1.8 us after connection
     - minor
     - the offset is read at out against a mismatch-free buffer; supply current in the last millisecond of a 15 ms
       start-up; the vcm loop opened at the vcm cell's own sense pin with a 10 pF pin load, then none; the
       acquisition level is the mean of the last 12 us of a 60 us record, which must stay within 0.1 mV
     - offset, supply, stab and outbuf benches
     - 125.9 uA at tt; vcm loop 81.6 to 88.4 deg; acquisition 157.8 to 166.5 ns and 46.2 to 52.8 ns, tails within
       0.001 mV (23efcd6)
