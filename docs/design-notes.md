# Design notes

Each entry is a failure met while designing venladder, with its cause and the fix that was taken.

## Benches

- **Decks could not find their trim code.** The ac deck looked up its corner's code by `$SIGNOFF_CORNER`, which was
  empty. Cause: signoff sets the SIGNOFF_* variables for command benches and `post` scripts only, and a deck sees its
  corner only through `.param vdd`, the corner's own parameters and `.temp`. Fix: trim/codes.inc keys each code by the
  corner's iref_scale (1.0, 0.9, 1.1), which every corner sets and no row changes; benches/trim_collect.py refuses
  to write the file when two corners share a key.
- **The noise figure was empty.** `setplot noise2` named a plot that did not exist after the earlier op and ac plots.
  Fix: the integrated noise is read from the current plot right after `noise`.
- **The slow and fast trim codes missed the trim window on the ac bench.** The trim search found ss code 12 at
  +0.71 %, and the ac bench read -0.38 % on the same code. Cause: the search's deck included the corner header
  before benches/common/dut.inc, whose default `.param vdd=3.3 iref_scale=1` then won, so the slow and fast searches
  ran at 3.3 V and the typical reference current. Fix: the header is included last, as signoff does with its own
  decks, and the codes were searched again.
- **The first full-filter runs missed the edge by 23 %.** The bias cell's tracking mirrors still had their first
  ratios (ib2 and ibw1 at one unit, ibw2 at 1 uA) while the FDNR cells had been sized for ib2 = 1.8, ibw1 = 2.25 and
  ibw2 = 0.35 uA. Fix: the mirror widths follow the cells' k and kw; the edge then sat within 2 % at every corner
  before trim.
- **The lock could rest off.** With the new tracking widths an ac run found vgl at 3.27 V, the masters without IB,
  after ngspice's transient fallback for the operating point. Fix: `rshunt=1e12 abstol=1e-13` for every run, under
  which the operating point converges directly and locks; every bench also voids a run whose lock amplifier sits
  within 0.2 V of a rail.

- **The fdnr cell bench took six minutes a run**, so its 20-sample mismatch rows would have cost about two hours of
  CI. Cause: every sample ran the three temperature passes, the window ends and the kick transient. Fix: the arms'
  circuit and their Zin reading are shared includes, and a short bench (fdnr_mismatch) reads D, Req and the port
  levels once at the corner's temperature; the full bench keeps drift, lag, window and kick.
- **The fdnr rows still took over 17 minutes a run in CI.** With fdnr4 extracted, the full bench's kick transient
  of four more arm copies dominated, and it ran at seven corner and temperature points. Fix: the rows read three
  short decks that share the arms' circuit, the lock emulation and the Zin reading (fdnr_mismatch for D, Req and the
  lag, fdnr_drift for the two temperature passes, fdnr_window for the window ends); the full bench keeps the kick
  and serves `make cells` only. Each short deck runs in 2 to 4 minutes.
- **The port level of the short fdnr bench is not the full bench's.** Without mismatch at tt the short bench reads
  200 mV (fdnr2) and 249 mV (fdnr4) at the ports, the full bench 0.6 mV; the only difference is the kicked copies.
  Cause not found: the FDNR's DC loop closes through Z outputs of gigaohms into C1 and C2, so its operating point is
  ill-conditioned. The port-offset rows therefore read the whole filter's offset bench (na, nb), not the cell bench.
- **The filter's operating point was not settled after the lock's transient op.** Since the lock has no Newton
  operating point, every run started from 1 ms of transient (optran). After 0.3 ms the tt ports sat 170 to 185 mV
  off their DC division and after 1 ms 75 mV, and the edge moved from +1.51 % to +0.95 %: the bleeder network settles
  over milliseconds (start-up 6 ms at ss). The fallback also made CI take 77.6 minutes (clean-clone run of 8d72f2f).
  Fix: `make nodeset` runs the whole filter and the lock-loop top once a corner (benches/opdump.sp and
  opdump_stab.sp, a 20 ms transient op where Newton fails) and writes every node's level as nodesets
  (benches/nodeset.py, build/nodeset); every bench includes them, and Newton then converges from them. The trim
  search, run again on the settled op, read +0.415 % at tt on the old code 11 (the unsettled op had read +0.735 %)
  and moved tt to code 10 (+0.671 %); ss stays on 3 and ff on 15. `make test` on c2d2040 took 15.5 minutes. The
  opdump transient failed with 'timestep too small' on a 5 us step in the lock-loop deck at tt on code 10 and
  finishes on 2 us. The thd bench at tt, 3.0 V and the lockrx bench (tt samples, ss) still take the transient
  fallback; their rows are met.
- **With the isolated-well cells the whole filter had no Newton operating point at tt and ff.** From the nodesets,
  Newton, gmin and source stepping failed, and signoff's 1 ms transient fallback left vcm at 0.97 V and both ports
  183 mV off (one ac bench took 17 minutes and read a DC gain of -40 dB). Cause, found by freezing nets with sources at
  their converged levels (tt, one ngspice run each): with fdnr4 replaced by sources Newton converged in 12
  iterations, with fdnr2 replaced it did not; freezing fdnr4's Magic-named nets (a_183012_210# and the like) brought
  it to 19 iterations. benches/nodeset.py left out every name holding '#', meant for the models' own nodes
  (n.*#bi), so the 86 nets that Magic names in the drawn fdnr4 started at zero and Newton needed 952 to 1148
  iterations (3.4 minutes an op). Fix: only n.*, .1 and .dt names are left out; with every net set, Newton converges
  in 12 iterations (4 s) at tt from the 5-digit nodesets. The lock-loop top's own 20 ms transient op then took over
  25 minutes at tt and ff; its nodesets now come from the whole filter's op under the top's names
  (`nodeset.py --lock-loop`), from which Newton converges in 12 iterations at tt, and opdump_stab is gone. Without
  nodesets Newton and the stepping still fail at tt and ff, and they cost about four minutes there, but opdump keeps
  them: a transient op started without them (optran 0 0 0) read NaN at iref on its first step. The same NaN and
  'timestep too small' then stopped the tt opdump in one clean-clone run, while the same deck had finished in the
  working tree and in the trim search's dump of code 11. Fix: opdump tries a failed op once more on a quarter of the
  step (0.25 us), and a dump without an op gets an error line that nodeset.py refuses.
- **The retry did not save the tt opdump: a clean clone's CI stopped on "no nodes".** The failed transient op left
  an empty op plot rather than the constant plot that the retry looked for, so neither the retry nor the error line
  ran. Three runs of the tt opdump in one fresh clone then all failed the same way, where the working tree's had
  held. Cause: Magic writes the extracted capacitors of fdnr4 in an order that changes from one extraction to the
  next (the same 866 capacitors, C0 to C865 on other nets), and the transient op's NaN on its first step came with
  some orders and not others. Fix: the nodesets no longer come from an op. benches/opdump.sp runs the start-up
  bench's record (every source ramped from zero in 10 us, 10 us steps at most, 20 ms long), checks that the lock
  balances and that out and both ports move less than 1 mV over the last 0.1 ms, and dumps every node at the last
  point (benches/common/settle.inc; nodeset.py reads the table). On the extraction whose op failed it settled at tt
  in 156 s and at ff in 130 s, within 11 uV and 2.3 uV of the ops that the earlier CI run had dumped, where the op
  had taken 401 s and 648 s. The trim search's dumps of other codes take the same record.
- **Start-up at 3.0 V on ff was voided in the clean-clone run of cab10df.** Its reference op, at 3.0 V from the
  nodesets made at 3.6 V, failed Newton and the stepping, and signoff's 1 ms transient fallback found the dead state
  (gate -0.11 V, out at 0 V); the deck voided the run, as it should. On code 15 Newton had converged from the same
  kind of nodesets, on code 17 it did not. Fix: `make nodeset` also dumps tt and ff at 3.0 V, and nodeset.py tells a
  corner's dumps apart by their vdd node, so each nodeset picks its value by iref_scale and then by vdd. With them
  start-up at ff, 3.0 V reads 2.70 ms, and the THD bench at tt, 3.0 V (which had also taken the fallback op) reads
  -90.8 dBc where it read -64.4 dBc (`signoff sim` of the startup and thd benches on 64d75bb): the fallback's op was
  still settling through the record.
- **CI took 64 minutes.** Three benches held most of it: the lockrx bench ran its three 600 us supply ramps on every
  one of 20 mismatch samples (about 340 s a sample), the offset bench ran a 2 ms transient after its op on each of
  100 samples (51 s a sample), and the nodesets' ops took up to 648 s. Fix: the mismatch row reads the lockrx deck
  without its ramps (lockrx_mc, about 45 s a sample), the offset is read at the op (18 s a sample; on two samples it
  read 72.24 and 7.21 mV on code 11, where the transient had read 72.60 and 7.30 mV on code 10), the nodesets come
  from the start-up record (130 to 160 s), and the lock's rows, which hold the longest single runs, come first among
  the project's rows, since signoff starts the benches in row order. The clean-clone run of cab10df took 42 minutes
  (spec 31 minutes, faults 7). The faults stage then ran the lockrx deck's ramps at every corner for the lock's
  fault, so the tracking row now reads the same op from lockrx_mc, and the gate-margin row keeps the ramps in CI.
  The clean-clone run of 849b71b took 31.5 minutes (spec 27 minutes, faults 1).
- **The arm and cell benches measured the FDNRs 0.7 % off their Rx target.** The lock emulation in fdnr_zin.inc,
  fdnr_arm.sp and the cccfa bench scales IB until the master's Rx reaches 100 kOhm times rhigh's ratio, but its
  slope guard took only measured slopes of 0.7 to 2.5, while the cell's Rx falls as IB^-0.55. The loop kept its
  starting slope of 1.5, under-corrected, and after its eight passes stood at 100.27 kOhm against 100.95 kOhm on
  fdnr_mismatch sample 1 at tt of the clean-clone run of 64d75bb. Fix: the loop starts from 0.55, takes slopes from
  0.3, stops once Rx is within 1e-5 of its target, and a run that ends more than 1e-4 away is voided. On the banded
  fdnr4 the loop lag at ss then reads -4.4 / -8.7 ns (fdnr2) and -32.6 / -12.6 ns (fdnr4) at -40 / 85 C. The gain-
  drift rows, which compare D cold and hot, moved from +0.22 and +0.21 % to +0.70 %, past their 0.6 %, because the
  old loop's shortfall differed between the two ends; they stand in signoff/pending.
- **The trim search read +6.8 % at tt on code 15 and +9.2 % at ff on code 7.** From the nodesets of the committed
  code Newton fails on other codes at tt and ff (even on the next code, 11 at tt and 16 at ff; at ss code 2 and 15
  converge from code 3's), so those ops came from signoff's 1 ms transient fallback, which does not settle the
  bleeders or vcm. Fix: the search starts on the committed code and walks one code at a time towards the target,
  and a code whose Newton fails takes a 20 ms transient op with the sources ramped, as the nodesets are made.
- **On the plan-v4 cell the slow corner's edge fell below the old trim window's reach.** At ss code 3 read -0.17 %,
  code 2 +0.13 % and code 1 +0.49 % against the ladder, so +0.6 to +1.0 % needed code 0, the end of the range. The
  trim target moved onto the ladder (-0.2 to +0.2 %), which the passband row at ss asks for anyway: 16 kHz lies at
  1.28 times the ss ladder's edge, where 1 % of edge error costs about 1.24 dB. The C2 fault moves the edge +2.1 to
  +2.4 %, outside the new window too.
- **The step row failed at tt on the plan-v3 lock (20.9 %, limit 5 %).** Cause: the unsettled operating point of the
  note above. The output drifted -54 mV in the first millisecond of the transient, and the step came 1 ms in, so the
  drift read as step error. Fix: the step comes 6 ms in and the run lasts 8.2 ms; `signoff sim ... step` then read
  1.89, 1.94 and 2.39 % at tt, ss and ff (schematic, fdnr4 extracted), commit 30b271f. The other benches still start
  from the 1 ms optran point.

- **The noise contributors were the kit's own lines, not the devices' noise.** At ss_3v0_m40 the noise bench named a
  bias device at 4.76 mV as the largest contributor of an output noise of 561 uVrms. Cause: for the kit's compiled
  models (PSP, r3_cmc) ngspice's integrated summary prints a line under the element's own name that is not the sum of
  the element's parts (it equals another list's part at ss), and meas/noise.py took that line as the device's total;
  at tt and ff it happened to lie near the true figure (268 read against 256 uVrms for the largest). Fix: a device
  is the root-sum-square of its parts (a part the kit lists twice adds in power), and the summary is refused unless
  the devices add up to onoise_total within 0.5 %; on the summaries of `make signoff` on 127e057 they add up within
  0.0001 % at every corner.

- **`make sim CORNER=ss_3v0_m40` ended with Error 1 after a complete run.** Cause: `signoff sim --corner` judges every
  row at the corner given, so the tt-only row edge_typ read 12.57 kHz at ss and counted as missed. Fix: the target
  hands signoff's table and exit status to benches/verdict.py, which fails on a failed or voided simulation, on a
  missed row that applies at the corner, or on an exit status that no missed row explains, and prints every row's
  figure with what it decided; on bb1a9f5 the ss run ends with exit 0 and edge_typ printed as set for tt_3v3_27 only.

- **The passband row judged less than it says.** benches/figures.py took the deviation from DC to 0.8 of the
  corner-scaled ladder's edge, 9.98 kHz at ss, while the row reads DC to 16 kHz at every corner. Fix: pass_dev_db
  covers DC to 16 kHz, and the scaled band is printed beside it as pass_dev_scaled_db, which judges nothing. The
  ac bench then read 2.32 dB at ss_3v0_m40 against 0.5 dB (0.313 dB at tt, 0.316 dB at ff). At ss the ladder's edge
  is 12.5 kHz, so 16 kHz lies 1.28 times above it, on the skirt, where each 1 % of edge error costs about 1.24 dB,
  and the committed ss code sits +0.74 % above the ladder. Not fixed here: the row stands in signoff/pending until
  the trim moves onto the ladder.
- **The step row divided by the input step.** The filter and the ladder step by 50 mV for the bench's 100 mV, and
  the row is a share of the ladder's own output step. Fix: the divisor is the ladder's final value less its initial
  value (ladder_step_mv prints it). The step bench then read 3.89 % at tt, 5.39 % at ss and 4.24 % at ff against
  5 %, where it had read 1.95, 2.69 and 2.12 %. The ss miss stands in signoff/pending.
- **The start-up bench passed a lock on the wrong balance.** Its figure is out settling to its own final value, and
  out's DC comes from the bleeders and the buffer whatever the lock does. Fix: the bench voids a run that ends more
  than 1 % off the lock's balance, and one whose out ends more than 5 mV from the operating point's level (taken
  first, from the nodesets); a project row holds start-up at 3.0 V on ff, 85 C. With the nodesets in the deck the
  uic start failed on its first timepoint at iref, so the ramp now starts from the sources' DC values set to zero,
  which starts every capacitor empty as uic did. Start-up read 4.21, 6.73 and 2.51 ms at tt, ss and ff as before,
  out ends within 0.004 mV of the op, and 2.46 ms at ff, 3.0 V.
- **The vcm loop's margin came from a replica with ideal bias.** Fix: the vcm cell has a sense pin, the follower's
  inverting input, which the top cell ties to vcm; the stab bench opens the loop there on the cell itself, on its
  own bias line from the bias cell, with the pin load that the datasheet allows (10 pF, then none). Doing so showed
  that the lock-loop top tied the arms' ports to vcm through 10 MOhm, and an arm on 10 MOhm alone rings near 3 kHz,
  which then sat inside the vcm loop (its phase swept through 180 deg at 26 dB of gain). In the filter the ladder
  damps the ports. The ports now sit on 10 MOhm to a bench source at the port level, and vcm carries RbL, the arms'
  Y2 and the masters, as in the top cell. The vcm loop reads 81.6 to 88.4 deg at the three corners.
- **Smaller bench repairs.** The offset row is read at the pin out against a mismatch-free buffer on the bleeder
  path's ideal level (n5 is printed beside it); supply current is the idle current in the last millisecond of a
  15 ms start-up transient (125.9 uA at tt, as at the op); the acquisition level is the mean of the last 12 us of a
  60 us record, which must stay within 0.1 mV or the run is voided (the acquisition times moved by under 1 ns).

## CC-CFA and FDNR

- **alterparam and reset left stale AC results.** A bias changed by `alterparam` and `reset` gave the same DC point
  but a wrong AC answer (D read -70 % instead of +82 % at ss). Fix: every bench changes sources and ideal bench
  elements with `alter`, with no reset.
- **The Z1 mirrors cannot reach 0.5 V of overdrive.** With the wide-swing cascode mirrors and the X branch at
  3.0 V, 85 C, only about 0.24 V fits. Fix taken: long mirrors, 32 um of NMOS, for a Z offset sigma of 0.34 % of IB
  (fdnr2) instead of 0.86 % at 16 um, and later 40 um for fdnr2 (four devices of 10 um, so the layout keeps to
  10 um a device). The 0.2 % target is not met. The port offset into 10 MOhm is 40 mV sigma (fdnr2, 40 um) and
  35 mV (fdnr4, 32 um) over 20 samples at tt, against 62 mV for fdnr2 at 32 um.
- **Rx leaves the window hot.** At 3.0 V, 85 C the followers' PMOS sources leave saturation at vcm + 0.4 V and Rx
  rises 12.5 % (ss) and 26.7 % (ff). Not fixed: the window is closed at +-0.3 V only, and the row cell_window is open.
- **D moves far more than Rx across the port window.** With the port moved by 0.25 V (four times a 62 mV offset)
  the fdnr bench gives D changes of 2.8 % at tt, 8.1 % at ss, -40 C and 28 % at ss, 85 C (fdnr2; fdnr4 is close),
  and Req changes of 2.1 %, 4.2 % and 3.6 %. At the low end the M4 drain sits on the bottom mirror's gate voltage
  (about 0.8 V cold), so M4 leaves saturation below about 1.05 V; at the top M3's source leaves too little for M3s.
  Not fixed by sizing. A narrower offset needs a DC servo on the ports, or mirrors with a separately biased gate.
- **D drifts about 4 % between -40 and 85 C at 3.0 V on the slow process.** The fdnr bench gives a gain product
  drift of -3.65 % (fdnr2) and -3.68 % (fdnr4) against +-0.6 %. The follower sources are in saturation at vcm at
  both ends (M1s 0.42 V against a Vdsat of 0.15 V, M3s 0.38 V against 0.16 V, ss, 85 C), so headroom is not the
  cause there. The cause is the NMOS body effect: gmb/gm of M1 goes from 0.256 to 0.276 and of M2 from 0.204 to 0.213
  between -40 and 85 C, which alone moves beta from 0.808 to 0.796, and gamma moves the same way in the W buffer.
  Not fixed. An NMOS with its bulk on its source (isolated p-well) would remove it but is excluded until its
  extraction and LVS are tried; a change of bias alone does not cancel a body-effect drift. Fixed in plan v4 by
  the isolated p-wells (entries below): +0.23 % and +0.21 % on the schematic.
- **The drift passes first read -3.0 % instead of -3.65 %.** The 85 C pass started its lock emulation from the
  -40 C pass's bias while its slope estimate assumed a scale of one, and stopped 1 % away in IB. Fix: every pass
  sets the lock source back to one before it starts; the 85 C pass now gives the same IB as a run at 85 C.
- **The four cells draw 54 uA against 30 uA planned.** A 1:4 PMOS bias branch saved 5 uA but moved the follower
  current through narrow-width effects, so it was reverted. The whole IP stays at 127 uA. With the plan-v4 cell the arms draw 34.1 uA (entry below).
- **The arm's mismatch read the lock master's too.** Over 20 samples D read 6.7 % and Req 5.5 to 8.5 % sigma,
  because the bench's master and rhigh replica drew their own mismatch and moved IB for both arms. Fix: the bench's
  master is free of mismatch (now the cell itself with mm=0, which passes mm_ok to every device), and the replicas
  are mm_ok=0. The arm's own figures then read
  D 3.1 % and 2.6 %, Req 2.8 % and 3.3 % (fdnr2, fdnr4).
- **Larger single devices moved Rx against the master.** Scaling W and L of the loop devices by two in single
  devices met the mismatch budget (D 0.85 % and 0.96 %, Req 1.2 % and 1.9 % sigma) but moved Req by +3.2 % and
  +7.7 % at tt against the k = 1 master, and unit-width fingers with a single 6 um length moved it by +4.7 % and
  +8.5 %. The shift follows the device length, not the finger width. Fix: every loop, follower, bias and W-buffer
  device is two unit devices in series with unit-width fingers. Req then sits at -0.64 % and -0.05 % at tt.
- **The loop lag grew with the area.** Longer Z mirrors and larger loop devices raised the lag after Rc to 242 ns
  (fdnr2) and 100 ns (fdnr4) at tt. Fix: Rc from 4.28 to 7.66 um (fdnr2) and from 4.9 to 6.27 um (fdnr4), which
  leaves -36 and -31 ns at ss, 3.0 V, -40 C and -14 and -17 ns at 85 C. C1 = C2 were then rescaled (165.39 um and
  157.18 um a side) to bring D back to its design value at tt.
- **The kick check fails under mismatch.** The kicked and the quiet copies carry their own offsets, so decay_ok
  reads 0 in most samples. It is a check without mismatch only, and no row uses it.

The entries below come from the cell with its NMOS followers in isolated p-wells (plan v4, V1 and V4). Every
figure is from `signoff sim` on the schematic (fdnr4 included) without mismatch, at 3.0 V unless stated.

- **The isolated p-wells put X above Y.** With M1, M2, Mw1 and Mw2 on their own sources the body effect no longer
  balances |Vtp| - Vtn. A scan of one NMOS and one PMOS stack at the same overdrive gives a PMOS gate drop 101 to
  137 mV above the NMOS one at every corner and both temperature ends, nearly flat with temperature, and with the
  old sizes the offset came straight out of M2's drain room in every cell with Y at vcm. Sizing moves the offset
  only through the overdrive, which follows the lock's IB (2.3 to 2.6 times from -40 to 85 C), so every ratio that
  lowers the mean also tilts it with temperature. We chose to cancel it in the cell anyway, because the other two
  ways leave a Z node off: Y of cell 2 moved down by a replica offset still parks Z1 one W-Z offset from vcm, and
  a lower vcm moves every level but not Z2 against vcm. Fix: NMOS at 2/3 um a device and PMOS at 13.8/3 um, with
  M2 = M1 and M4 = M3 so that the pair idles at IB, and the W buffer built the same way. The X-Y offset then runs
  from +43 mV cold to -54 mV hot, the W-Z offset tracks it within 1.3 mV, Z1 sits within 2 mV of vcm and Z2, which
  carries two offsets, sits within 88 mV (table below). 12/3 um put Z2 at -100 mV at ss, -40 C, and 13.8/3 um
  balances the cold and hot ends.
- **Rx rose 14 % at the low end of the cell window, fast and hot.** With X at vcm - 0.4 V (0.95 V) M4's drain sat
  only 0.137 V below X, on the bottom mirror's gate (ff, 85 C: cell_window 13.98 %; tt, 85 C: 5.93 %). Fix: the
  bottom mirror at W/L 2k a device, twice the width at the same length, which lowers its gate by about 0.1 V:
  0.220 V of room and 1.23 % at ff, 85 C. Doubling M1s with its bias diode, tried first, moved nothing.
- **D fell 45 % with the new gain product.** beta and gamma went from about 0.80 to 0.995, and D read -44.9 % at tt,
  3.3 V, 27 C on the old capacitors. Fix: C1 = C2 scaled by the fourth root, to 191.95 um (fdnr2) and 182.32 um
  (fdnr4) a side: D -0.12 % and -0.05 % at tt, -0.10 and -0.33 % at ss, -40 and 85 C.
- **The loop lag grew with the wells.** The isolbox junctions (about 40 fF on n1, x, n1w and w), the wider PMOS
  followers and an IB of about half the old one put the Z mirror pole at 269 to 545 kHz (688 kHz before), and the
  residual lag on the old Rc read +235 and +170 ns (fdnr2, ss, -40 and 85 C). Fix: Rc 10.1 um (fdnr2) and 8.2 um
  (fdnr4), set on the schematic: -29.5 and -26.9 ns (fdnr2), -31.6 and -21.8 ns (fdnr4). Rc and the cells' own lag
  both scale with rhigh under the lock, so once the residual is small it stays small at both ends. The lag is not
  held elsewhere: +99 and +68 ns at tt, 3.3 V, 27 C and +121 to +232 ns at ff, 3.0 V, -40 and 85 C. It follows
  the passives, not the transistors: at 3.0 V, 85 C the crossings read +12 and +5 ns at ff with wcs passives and
  +139 and +102 ns at ss with bcs passives (fdnr2, fdnr4). The lead Rc C to be cancelled is now about 1.2 us an
  arm, so a small share of it that does not follow the cells' own lag (the MIM corner, 0.9 against 1.1) is a
  hundred nanoseconds. Not fixed: a faster cell, which shrinks the lead, is the fix left. fdnr4's layout holds the old cell, so its Rc must be set again on the redrawn extraction.
- **The isolbox terminals are easy to swap.** diodes.lib declares `isolbox isosub NWell bn`, and the KLayout LVS deck
  maps them to the isolated p-well, the nBuLay and the substrate. The p-well junction (area (w - 2.1 um)(l - 2.1 um),
  0.97 fF/um2 at zero bias) lies between the first two, so the p-well net goes on isosub and vss on bn. The other
  way round the p-well would see only the nBuLay-to-substrate junction, about 0.07 fF/um2.

| corner, temperature | IB (uA) | X - Y (mV) | W - Z (mV) | dp - X (V) | X - dn at vcm - 0.4 V | n1 at vcm - 0.4 V | vdd - p1 at vcm + 0.4 V | beta | cell window (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C | 0.201 | +43.5 | +44.3 | 0.688 | 0.264 | 0.186 | 0.436 | 0.9954 | 0.77 |
| ss, 85 C | 0.472 | -26.9 | -26.0 | 0.755 | 0.229 | 0.199 | 0.518 | 0.9947 | 0.74 |
| tt, -40 C | 0.269 | +32.9 | +33.8 | 0.726 | 0.282 | 0.212 | 0.473 | 0.9951 | 0.78 |
| tt, 85 C | 0.642 | -39.5 | -38.5 | 0.770 | 0.232 | 0.209 | 0.541 | 0.9942 | 0.79 |
| ff, -40 C | 0.400 | +22.2 | +23.0 | 0.749 | 0.294 | 0.232 | 0.503 | 0.9946 | 0.81 |
| ff, 85 C | 0.973 | -54.2 | -53.1 | 0.758 | 0.220 | 0.204 | 0.549 | 0.9934 | 1.23 |
| ss, bcs rhigh, 85 C | 1.059 | -53.9 | -52.6 | 0.625 | 0.134 | 0.105 | 0.433 | 0.9919 | 13.9 |

The levels are those of a k = 1 cell on the cccfa bench's emulated lock. Z against vcm on the fdnr_mismatch bench:

| corner, temperature | Z1 (mV) | Z2 (mV), fdnr2 / fdnr4 |
|---|---|---|
| ss, -40 C | -1.2 | -83.9 / -83.8 |
| ss, 85 C | -1.3 | +48.3 / +48.6 |
| ff, -40 C | -1.2 | -48.2 / -49.0 |
| ff, 85 C | -1.8 | +87.0 / +88.0 |
| tt, 3.3 V, 27 C | -1.2 | -0.6 / -0.9 |
| ss, 3.6 V, -40 C | -1.0 | -85.5 / -85.6 |
| ss, 3.6 V, 85 C | -1.2 | +46.2 / +46.2 |
| ff, 3.6 V, -40 C | -1.1 | -50.0 / -51.0 |
| ff, 3.6 V, 85 C | -1.7 | +84.8 / +85.5 |

- **Supply and mismatch on the new cell.** At tt, 3.3 V, 27 C the lock emulation holds IB at 0.42 uA a unit (0.70 uA
  before), and the two arms draw 34.1 uA with their bias currents (54 uA before), the k = 1 master 5.1 uA; the whole
  IP was not run, since the lock masters in rxlock still hold the old cell and would set the old IB. Over 20 mismatch
  samples at tt (fdnr_mismatch) D reads 1.32 and 1.22 % sigma and Req 1.88 and 2.08 % (fdnr2, fdnr4; rows 1.5 and
  2.5 %). Z1 stays within 4 mV of vcm, while Z2 follows the port's offset (32 and 25 mV sigma on this bench), so
  the 0.1 V on Z2 holds without mismatch only. The isolbox junctions read 37 to 41 fF on the smallest well and 45 to
  50 fF on fdnr2's cell 1 (k = 2.68), -40 to 85 C, p-well at 1.1 to 1.5 V against an NWell at 3.0 V.
- **The whole filter is off until the masters follow.** One ac run at tt on the new slaves and the old masters
  (schematic, without nodesets, so on the 1 ms transient operating point) locks within 0.002 % but puts the edge at
  18.40 kHz, -7.99 % against the ladder, with the low zero at 24.9 dB: the lock now sets the old cell's IB. The
  masters must be built from the new cell (plan v4, V2) before the filter rows mean anything.
- **The IB limit sits above the cell's knee.** The limit is in rxlock (IB LIMIT, 3 uA times iref_scale); the bias
  cell has none. On the new cell at 3.0 V, 85 C, code 0 asks 1.18 uA (ss, bcs rhigh) and 1.09 uA (ff), and the
  cell bench's knee figures up to 1.3 times that give a beta drop of 0.28 and 0.15 % with Rx still falling (log
  slope -0.57 and -0.59). A sweep further up puts beta 1 % below its lock value near 2.15 uA (ss, bcs) and 2.85 uA
  (ff), and Rx stops falling near 3.0 and 4.2 uA. The limit (2.7 and 3.3 uA) is therefore above the beta knee at
  both, though below the Rx minimum. A limit of 2 uA times iref_scale would sit 1.52 and 2.0 times above code 0 and
  1.19 and 1.30 times below the beta knee. Not changed here: the masters still hold the old cell and ask more.
- **The cell window still fails on the slow process with low-rhigh passives, hot.** At ss_bcs_3v0_m40, 85 C
  (a crossing) Rx rises 13.9 % at vcm - 0.4 V, where n1 leaves M1s 0.105 V and M4 0.134 V; over the port window
  (vcm +- 0.25 V) it moves 0.54 %. Not fixed: that point holds IB at 1.06 uA, the highest of all, and a lower NMOS
  gate drop would undo the offset sizing.

## vcm and outbuf

- **vcm output impedance.** The first follower (tail x6, pair W/L = 10/1) gave 17.3 kOhm at ss, 3.0 V, 85 C. Fix:
  tail x7 and the pair deeper in weak inversion (W/L = 80/2): 15.7 kOhm worst.
- **vcm offset.** The first cut sat 6.3 mV above its divider with 41 dB of loop gain. Fix: longer devices, 47 dB,
  1.4 to 2.9 mV.
- **outbuf acquisition.** A sampling capacitor precharged to 0 V pulls out to 0.33 V and turns the follower off, so
  recovery is slew-limited by its 40 uA source: 149 to 182 ns. 50 ns would need about 120 uA more, over the supply
  budget, so 200 ns is published as a port condition.
- **outbuf gain.** The first follower (W/L = 40/0.5) gave a gain of 0.9949; 100/0.5 gives 0.9955 and a faster high
  side.

## Rx lock, DAC and bias

- **Narrow fingers in bias.** iref turn-around mirrors with 1 um and 2 um fingers carried 14 % and 8 % less than
  their width ratio. Fix: 2 um fingers throughout, stacked in series for the lower currents.
- **The DAC ratio moved with its output voltage and temperature** (0.5 %/V, 0.33 % from -40 to 85 C) with a plain
  stacked mirror. Fix: the fixed part is cascoded with its drain held at the input diode's Vds (0.05 %/V, 0.09 %).
- **DAC gain mismatch** was 0.54 % sigma with a weak-inversion unit. Fix: the fixed part at Vov 0.3 V and
  L = 100 um, the bits from their own low-density diode: 0.16 %.
- **Dead start-up state of the lock.** With no IB the masters let X float to vdd, the pair shuts off and vgl is
  undefined. Fix: a weak NMOS (gate xp, source vcm) pulls vgl down; a strong one overshot to 0.9 V at ff, 3.0 V,
  85 C and took 0.6 ms to recover, so it is two 0.5/10 um devices in series.
- **Top-mirror headroom** of the lock amplifier was 0.35 V, equal to its Vov, and one mismatch sample lost the gain.
  Fix: a longer cascode-bias diode, 0.49 V.
- **Lock amplifier offset** was 1.6 % sigma of Rx. Fix: a wider pair (2400 um2 a side), an 8-segment top mirror and
  smaller fold sinks: 0.65 %. The 0.1 mV budget is still missed by about two times.
- **Phase margin of 44 deg** in a low-IB mismatch sample at ss, -40 C. Fix: 4 pF MIM from vgl to vdd; 56 deg worst of
  20 samples. The capacitor must be retuned when the tracking widths change.
- **Tracking headroom** at ff, 3.0 V, 85 C needed 0.7 V of Vov on the 6/30 um unit. Fix: a 9/20 um unit.
- **The twin masters' mismatch is not met.** Two k = 1 cells at 0.69 uA with +-0.166 uA of test current show 9 mV
  sigma on their X difference, 27 % of 2 I_test Rx, so the locked IB spreads by tens of percent over mismatch. Fix
  taken: I_test = IB from the tracking line (a 140 to 196 mV twin difference), masters of their own with W and L x7,
  and an amplifier whose pair runs at its tails while I_src + I_dac pass through Rs.
- **A yield sample voided the whole row.** One sample at 85 C had a response that never fell 1 dB below DC before the
  zero, so its edge could not be found and the post script stopped with an error. The row judges the deviation from
  the ladder up to the ladder's edge, which that sample has. Fix: the yield figures no longer need the filter's own
  edge; such a sample counts as outside 1 dB and prints edge_found = 0.
- **Start-up stopped at ss, -40 C** with 'timestep too small' at the iref node, 2 to 50 us into the supply ramp. Fix:
  iref ramps with the supply, and the start-up record runs with `trtol=1`.

- **The plan-v3 lock (I_test = IB from the tracking line) has no Newton operating point.** Gmin and source
  stepping failed at tt, and ngspice's default transient fallback stopped after 10 us with vgl mid-slew: the ac
  bench read lock_err_pct -47 % and an edge of 0.03 kHz. Fix: `optran 1 1 1 1u 1m 0` in the [spice] init lines,
  so the fallback runs 1 ms (the lock starts in 160 to 200 us). The fallback reads every source at t = 0, so the
  rxlock bench holds its supplies from t = 0 and alters them to a 10 us ramp for its start-up record.
- **A floating output state of the amplifier.** The 10 us fallback snapshot at tt showed both pair sides carrying
  more than their 0.45 uA fold sinks (I_src above I_dac at high IB), both cascodes off and vgl held by nothing.
  Fix: a PMOS from d1 to vgl, gated by vcpa, that hands the excess of side 1 to vgl and lowers IB. It was added
  together with the optran change, and its effect alone was not simulated.
- **A second balance at ff, 3.0 V, 85 C.** The rxlock bench's operating point locked at IB = 11.3 uA (vgl 0.90 V,
  299 uA from the supply), where the masters run out of headroom and their Rx stops falling with IB. The start-up
  record from a ramp found the right lock. Fix: a unit from vgl against 3 uA from ibea drives a follower that
  lifts vgl above that current; the same corner then locks at 1.44 uA from the operating point too.
- **The first DAC fixed part put the tt edge 3.39 % above the ladder** on code 13 (fixed part 1.69 x input, sized
  for Rx = R_lock at mid code, without the chord and master factors). Fix: 1.844 x input, +0.84 % at tt.
- **The long masters do not track a k = 1 slave over temperature.** With W and L x7 a k = 1 slave reads 1.6 to
  4.1 % below R_lock (ibt + I_dac)/(2 ibt) (lockrx bench, no mismatch), and at ss, 3.0 V it moves from -3.57 %
  at -40 C to -2.21 % at 85 C. On one code that is about 0.9 % of edge drift against the +-0.3 % that the yield
  budget allows. Not fixed: the long devices change the masters' body-effect and output-conductance share of Rx.
  A master built from k = 1 cells in parallel, or matched L, would remove it at the cost of mismatch area.
- **The first circuit fault chosen (the amplifier's inputs swapped) gives no figure.** The loop then has positive
  feedback between the start-up path and the IB limit, the transient op stops on 'timestep too small' and the run
  is void, which signoff does not count as a catch. The fault is a +I_test stack with one of its six segments
  dropped instead (lockrx rx_track_err_pct -13.7 % at tt).
- **The ff trim code left the trim window.** On the committed code 19 the edge reads -0.34 % against the ladder
  (window 0.3 to 1.2 %); tt (+0.84 %) and ss (+0.40 %) stay inside. `make trim` must be run again.

- **Yield, attempt 2: 98 of 100 samples at -40 C and 67 of 100 at 85 C** (limit 95 at each), on the plan-v3 lock,
  the stacked cells and the extracted fdnr4, committed codes 14, 7 and 16 (clean-clone `signoff run` of commit
  511e569). The 85 C leg fails from two causes. The edge drifts: its mean against the
  ladder is +0.70 % at -40 C and -1.65 % at 85 C, the gain product's body-effect drift (-3.65 % of D) with the
  masters' own drift against the slaves. Every one of the 33 samples outside 1 dB at 85 C has its edge 2.0 to 4.6 %
  below the ladder's, so the drift moves the mean most of the way and the spread (0.9 % sigma of edge, from the
  common Rx, the arms and the port offsets) does the rest. The ports move together by 72 to 76 mV sigma; 23 of the
  33 sit 20 to 180 mV below their DC division, where D rises (the window rows). The lock error stays within
  -0.24 to +0.19 % over all 200 samples. Attempt 1
  (the plan-v2 lock, commit 012c4e3) gave 11 and 11 of 100.
- **Yield, attempt 3: 93 of 100 samples at -40 C and 81 of 100 at 85 C** (limit 95 at each), after fdnr4's Rc went
  to 8.6 um for the extracted lag and the codes were searched again (11, 3 and 15), clean-clone `.ci/run` of commit
  8d72f2f. The change aimed at the lag row, and it moved the yield: the lag now rises by 65 ns from -40 to 85 C
  (16 ns before), which lifts the hot edge against the cold one. The edge's mean against the ladder is +0.63 % at
  -40 C and -1.47 % at 85 C, with 0.94 and 0.84 % sigma. All 26 failing samples fail on the edge: the 7 at -40 C
  sit 1.6 to 2.8 % above the ladder and the 19 at 85 C sit 1.9 to 4.6 % below it. The cold end shows that the spread
  alone is too wide: with its mean near the trim target, 7 samples still leave 1 dB. Both causes are left: the
  drift (edge_drift, fdnr2/4_gain_drift) and the edge spread from mismatch (the common Rx at 1.18 % sigma, the arms'
  D and the port offsets). Not fixed.
- **Yield, attempt 4: 97 of 100 samples at -40 C and 100 of 100 at 85 C** (limit 95 at each, met), on the plan-v4
  cells and masters, committed codes 10, 3 and 15 (`signoff run` on the working tree of cbee146). The edge's mean
  against the ladder is -0.16 % at -40 C and +0.67 % at 85 C, with 0.77 and 0.47 % sigma, so the drift has changed
  sign and shrunk from -2.1 to +0.8 %, and the edge sigma fell from 0.84 to 0.95 % to 0.47 to 0.77 %. The three failing samples at -40 C
  fail on the edge: two sit 2.5 and 2.2 % below the ladder and one 1.5 % above it, and three more pass within
  0.01 dB of the limit with their edge 1.6 to 1.7 % high. The ss code was not searched again on these cells (code 2
  puts the cold edge +0.30 % higher, which moves those near-misses the wrong way).
- **The trim search's ss code 2 lost three cold samples of the yield row.** The search for the window on the ladder
  found codes 11, 2 and 17, and the nearer-edge rule took ss code 2 (+0.126 %) over code 3 (-0.172 %), both inside
  -0.2 to +0.2 %. On code 2 the yield row read 94 of 100 at -40 C (100 at 85 C), where code 3 had read 97, and the
  passband row at ss read 1.67 dB, where code 3 reads 1.25 dB (`signoff sim` of the yield and ac benches on 4f55bec,
  schematic with fdnr4 extracted). Cause: at ss, 16 kHz lies at 1.28 times the edge, and there the filter sits
  +1.5 to +1.7 dB above the ladder from 1.1 to 1.27 times the edge while the edge itself is within 0.13 %: the
  response's shape past the edge (a lower Q of the pole pair next to the edge at -40 C: -0.65 dB at 0.96 times the
  edge), not the edge, sets the row, and a higher code only adds to it. Fix: of the codes inside the window the
  search keeps the one whose response lies closest to the ladder's from DC to 16 kHz, the passband row's own
  figure, and nearest the ladder's edge only when no code is inside.
- **The cold leg's shape error is the FDNRs' lead, and fdnr4's wiring lag helps it.** One ac at ss, -40 C on code 3
  with fdnr4 on its schematic (the deck that `signoff sim ... ac --schematic` writes on 64d75bb, with the nodesets
  of the extracted nets left out) against the same run on the extraction (clean-clone run of cab10df). Against the ladder,
  in dB at 0.96 / 1.05 / 1.27 times its edge:

  | fdnr4 | 0.96 | 1.05 | 1.27 | DC to 16 kHz |
  |---|---|---|---|---|
  | schematic | -1.08 | +0.87 | +1.89 | 1.90 dB |
  | extracted | -0.61 | +0.80 | +1.25 | 1.25 dB |

  Both read a pole pair next to the edge with less Q than the ladder's, and the schematic more so: without the
  drawn wiring's lag, the same Rc leaves about 150 ns more lead at -40 C. On the schematic the response dips below
  -1 dB at 0.96 of the edge, so its edge reads -21.6 %. By the slope between the two runs (about 0.0043 dB a ns),
  fdnr4's lead alone would have to fall by some 170 ns more, to about +130 ns of lag, for 0.5 dB, which the lag row
  (-50 to 0 ns) does not allow, so fdnr2's lag and the other arms' shares count too. Not fixed. At tt and ff the
  same pole pair has more Q than the ladder's (+0.4 and +2.3 dB at 0.96 times the edge), so the error changes sign
  with temperature, as the lag does.

- **The lock sits on a second balance on the top codes at ff.** In the model's trim curve at ff_3v6_85 the lock deck
  converges on codes 27 to 31 to a point with the lock error at -29 %, the gate at 2.25 V and the unit Rx at 49.0 kOhm
  (69.5 kOhm on code 26), so at a higher IB, as the second balance above; the whole filter's
  ac on code 28 sits there too (its edge above code 16's). The gate is far from both rails, so benches/common/lock.inc,
  which voided only a railed amplifier, let such a run through. Cause not traced: both decks start Newton from the
  nodesets made on the committed code 15, and the start-up transient was not run on those codes. Fix taken: lock.inc
  voids every run more than 1 % off the balance (the committed codes read 0.002 %, the yield samples within 0.28 %),
  and the model's curve records such codes without modelling them. Not fixed: the balance itself; the trim range at
  ff holds codes 0 to 26 (signoff/pending, lock_second_balance).

The entries below come from the masters rebuilt from the slave's unit devices (plan v4, V2, V3 and V5), on the
schematic without mismatch unless stated.

- **The second balance on the top codes at ff is the amplifier's pair starving at the IB limit.** On the lock top at
  ff_3v6_85, code 27 rested at IB 3.31 uA (the limit) with I_dac 3.95 uA: I_dac - I_src was 0.64 uA against
  0.66 uA of tails, so the pair carried almost nothing and only the limit held vgl (-29 %, gate 2.25 V). With
  I_src = I_test the difference runs from +0.078 to -0.232 IB over the codes, so the pair starves on code 31 above
  2.6 uA x iref_scale, below the 3 uA limit. Fix: I_src is 1.0385 I_test and the DAC's fixed part 1.767 x input,
  so the sum and the law are unchanged and the difference stays within +-0.155 IB; the tails are 0.45 uA and the
  fold sinks 0.6 uA (+0.6 uA x iref_scale). The lockrx bench now ramps the supply on codes 0, 31 and the committed
  code and voids a run that ends more than 1 % off balance: on the new cell all three lock within 0.006 % at tt, ss
  and ff.
- **Masters built like the slaves.** Each master device is seven of the k = 1 slave's unit devices in parallel (as
  fingers) and fourteen in series, so it keeps the slave's W/L, finger widths, bulk ties and current at 49 times the
  slave's area (four times the old masters' gate area); M1 and M2 sit in isolated p-wells with their isolbox. The
  unit sizes stand in one place at the top of rxmaster and follow cells/cccfa.spice. On the lockrx bench a k = 1
  slave reads -2.48, -1.05 and -3.82 % against the law at tt, ss and ff (lock_tracking, -5 to 0 %).
- **The lock's common spread is 0.82 %, not the 0.6 % of the budget** (20 samples at tt, on the masters built from
  the old slave's units; lockrx bench). Cause not separated: mirrors, DAC, R_lock and the amplifier were not
  broken down. Not fixed; the row's own limit (1.0 %) is what CI judges.
- **The chord factor and a slave's tracking still move with temperature.** On the lockrx_temp bench at ss, 3.0 V
  the chord factor (the masters' twin difference over 2 I_test against a k = 1 slave on the masters' own IB) moves
  +0.73 % on code 0 and +0.69 % on code 16 from -40 to 85 C (limit +-0.15 %), and a slave's error against the law
  moves -0.63 % on code 16 (limit +-0.3 %). Not fixed. Code 31 read a chord factor of 2e-5 at both ends, so its
  chord reference (a slave fed the masters' mean IB through current-controlled sources) was not biased there; the
  bench now refuses a chord factor outside 0.8 to 1.25.
- **One op after another found the dead state.** In one deck, an op that followed a ramped transient op converged to
  IB = 0, so the temperature points voided. Fix: the lockrx_temp bench runs every point (temperature, code) as its
  own ngspice run. The code 31 op still needs the transient fallback on 7 of 20 tt mismatch samples and at ss; every
  ramp locks. Cause not traced.
- **On the 32-code record six slow-corner codes have no operating point.** `make lock-codes` (docs/lock-codes.md,
  the lock alone) balances every code at tt and ff from the operating point and from a supply ramp, so the ff
  second balance is gone. At ss codes 26 to 31 balance from the ramp (within 0.004 %), but Newton, gmin and source
  stepping fail on their op, and the fallback stops on 'timestep too small' at the isolbox of a master's well. Not
  fixed in the record; the op there is a simulator failure, not a second balance. benches/lock_codes.py then got a
  ramped 2 ms transient op (0.5 us step) for codes whose stepping fails, and with it code 26 at ss balanced from its
  op at -0.0029 % in one run of the deck. Made again with it on d1b4913 (`make lock-codes`, 4 jobs), the record
  balances all 32 codes at all three corners from the op and from the ramp (worst 0.009 % at tt, 0.004 % at ss,
  0.006 % at ff), so the lock has one balance on every code.
- **The chord reference on code 31 read 2e-5 at ss, -40 C in CI.** Its op needs the ramped transient op there,
  the lock then balances (-0.0046 %), but the ac analysis that follows takes an op of its own and finds the dead
  state of the note above, so the chord reference and the slave carry no IB. Fix: a point whose op needed the
  transient op is run again from nodesets made from that op, where Newton converges without it; code 31 at ss,
  -40 C then reads a chord factor of 1.0087 and a tracking error of -1.01 %. Both drift rows have figures again and
  miss (below).

## fdnr4 layout

The cell is drawn by layout/fdnr4.tcl from the kit's Magic generators as two CC-CFA blocks side by side, with C1
left of cell 1 and C2 right of cell 2. Each cell is folded into four bands. A band holds an NMOS row, a channel of
Metal4 tracks and a PMOS row, with Metal3 straps up from the NMOS and Metal5 straps down from the PMOS. Cell 1's rows
end at the centre line and cell 2's start there, so the stages that share y1 and w1 face each other across it: cell
1's input followers and cell 2's W buffer in band 1, cell 1's W buffer and cell 2's X pair in band 2. Each Z node
lies in one band with its mirror output, its W followers and its lead resistor. The bias devices, the Z mirrors and
the cascode bias fill bands 0 and 3. The Z mirror halves and the M3/M4 and Mw3/Mw4 follower pairs stay in
common-centroid order between dummies, with the half on y1 or w1 in the middle (M3 and Mw4 of cell 1, M4 and Mw4 of
cell 2), and every NMOS follower stack lies between dummies in its own isolated p-well.

A net used in more than one band climbs a Metal5 spine beside the rows, left of cell 1 for cell 1's nets and the
rails, right of cell 2 for cell 2's. Each band's tracks are packed into slots by the left-edge rule, so nets that do
not overlap share a slot. The four high-impedance nets (y1, z1, z2, w1) are routed first. Where such a net has pins
in both rows it gets two tracks, one 1.5 um below the PMOS row and one over the NMOS row 1 um above its highest pin
there (the NMOS rows hold no Metal4), joined by one of its NMOS straps. Both tracks keep two free slots on either
side over their length. The PMOS rows stand on their bottom edge, so a short device's straps are not lengthened by
the tallest one in the row. Each MOS has its own guard ring, except in the eight isolated p-wells described at the
end of this section. PMOS side by side on one bulk net abut, so that their NWells merge, and their rings are joined
on Metal1, with one strap for the whole run on the ring nearer the centre line. In cell 2 the series half of M4 and
Mw4 whose source is w1 or y1 lies on the centre side of its pair. C1 and C2 are 7 x 7 arrays of equal units
(26.05 um). At 182.32 um a side, 6 x 6 units would be 30.4 um wide, past the 30 um at which TopMetal1 needs slots
(not tried).

The cell measures 849.9 x 196.55 um (0.167 mm2, against 0.327 mm2 for the single row it replaces). The MIM arrays
set its height, and the four bands end at 155 um. Rc is 10.0 um in both leads.

The wiring of the high-impedance nets is measured by `make wire-cap`. layout/wire_cap.py keeps Metal2 to Metal5,
their vias and the top cell's labels, and Magic extracts that alone (C only, no threshold). The figure is the sum of
every capacitor on the net, to the substrate and to other nets' wiring. Metal1 is left out with the devices, because
it holds the generated devices' contact columns and guard rings and the well taps. The wells' own junctions are
modelled by the isolbox and are in neither figure. The 97, 54, 66 and 39 fF quoted before for y1, z1, z2 and w1
could not be reproduced, so the single row is measured again the same way.

| Net | Single row, Metal2 up | Banded, Metal2 up | Banded, Metal1 up | Aim |
|---|---|---|---|---|
| y1 | 346 fF | 27.1 fF | 57.5 fF | 30 fF |
| z1 | 131 fF | 22.8 fF | 31.8 fF | 30 fF |
| z2 | 166 fF | 25.4 fF | 35.5 fF | 30 fF |
| w1 | 218 fF | 35.2 fF | 106 fF | 30 fF |

y1, z1 and z2 meet the aim, and w1 misses it (see the last note below). The residual loop lag after Rc now sits
inside its window at both ends. It is read by `signoff sim signoff/venladder.toml fdnr_mismatch --corner ss_3v0_m40
--samples 0` after `make pex`, which runs ss at 3.0 V, -40 and 85 C. D and Req are against the design scaled to the
corner's rhigh and MIM. The last row is the cell as it stands, and the rows above it are the steps of the notes below.

| Layout and Rc | Lag at -40 C | Lag at 85 C | D at -40 / 85 C | Req at -40 / 85 C |
|---|---|---|---|---|
| Single row, 10.66 um | -47.5 ns | +3.9 ns | +2.04 / +1.83 % | +0.30 / +0.33 % |
| Banded, a well for each PMOS, 10.0 um | -27.6 ns | -6.4 ns | +1.70 / +1.48 % | -0.38 / -0.09 % |
| Banded, a well for each PMOS, 10.1 um | -38.8 ns | -14.9 ns | +1.70 / +1.48 % | -0.38 / -0.09 % |
| Banded, shared PMOS wells, 10.1 um | -49.2 ns | -23.1 ns | +1.73 / +1.51 % | -0.47 / -0.14 % |
| Banded, shared PMOS wells, 10.0 um | -37.9 ns | -14.6 ns | +1.73 / +1.51 % | -0.47 / -0.13 % |
| Banded, straps nearer the centre, 10.0 um | -39.5 ns | -14.6 ns | +1.70 / +1.48 % | -0.48 / -0.14 % |

- **Narrow devices failed M1.d and M2.d.** The generator's contact columns on devices under about 0.8 um wide hold
  less metal than the minimum area, and a Metal2 pad along the column came within 0.2 um of the gate contact's
  Metal2. Fix: each column gets 0.1 um more Metal1 on its outer side, and the drain and source straps leave 0.45 um
  outside the column on a Metal2 pad of minimum area.
- **Stacked vias failed V3.c1 and V4.c1.** Pads exactly the size of the via give no end overlap. Fix: 0.2 x 0.8 um
  pads on Metal3 and Metal4 under every PMOS strap.
- **A bottom gate contact alone moved the guard ring** inside the HV gate-to-tap spacing (pSD.j1). Fix: both gate
  contacts are kept, and the strap takes the one facing the channel.
- **One 39 um MIM unit needs slotted TopMetal1** (Slt.c, 30 um). Fix: 6 x 6 units of 26.2 um.
- **The drawn fdnr4 lags far more than its schematic.** On the first single-row extraction the residual loop lag
  after Rc read +139 ns at -40 C and +155 ns at 85 C (ss, 3.0 V) against -30.9 and -17.4 ns on the schematic, and D
  sat 2 to 8 % above design. Cause: every net ran on a track the full length of the row, so the Z and W nodes
  carried 40 to 100 fF. Rc from 6.27 to 8.6 um, and later 10.66 um on the isolated-well cells, brought the lag down,
  but rhigh's tempco makes the lead fall faster hot than the wiring's lag does, and no length put both ends inside
  -50 to 0 ns (-47.5 and +3.9 ns at 10.66 um). Fix: the banded layout, whose short high-impedance nets leave less lag
  for Rc to cancel.
- **Magic flags the kit's own MIM array** with 72 MIM.e errors on the TopMetal1 connectors that its generator draws
  between top plates (a bare 6 x 6 array from cap_cmim_draw shows the same 72; the KLayout deck passes it). Fix:
  the array is drawn with tconnect 0, and the top plates are joined on TopMetal2, one via on each plate.
- **The bottom plates and the first array did not connect.** The generator joins bottom plates only within a column,
  and a MIM cell generated after the top cell was opened was never placed. Fix: a Metal5 bar 0.6 um above the plates
  (M5.f) joins the columns, and every generated cell is made before the top cell.
- **rhigh failed Rhi.b.** Magic writes rhigh with pSD only, and with the generator's guard ring that pSD merges with
  the ring's, so an nSD copy cannot equal it. Fix: the resistors have no ring of their own (the NMOS rings beside
  them tie the substrate), and layout/finish_gds.py copies the resistor's pSD to nSD and EXTBlock.
- **Wire loads are larger than estimated.** The single row's extraction gave y1 97 fF, z2 66 fF, z1 54 fF, w1 39 fF
  and a 19 fF (estimates 15 to 40 fF), because every net ran on a track along the whole 1.3 mm row. Fix: the banded
  layout (table above).
- **The first banded cut still loaded w1 with 78 fF and y1 with 56 fF** (Metal2 up). Cause: each high-impedance net
  had one track next to the PMOS row, so its NMOS straps (the well taps and the dummies tied to the well) crossed the
  whole channel, and the PMOS rows hung from their top edge, which lengthened the straps of every device shorter
  than the row. Fix: a second track over the NMOS row for these nets, PMOS rows on their bottom edge and 1.5 um from
  the rows to the nearest track, which brought w1 to 71 fF and y1 to 42 fF. Three free slots beside a quiet track
  instead of two pushed its neighbours' straps further out and raised w1 by 4 fF, so two are kept.
- **Rc of 10.66 um overshot on the banded layout.** The first cut read -95.4 ns at -40 C and -55.5 ns at 85 C,
  because most of the wiring lag that Rc had been set against was gone. Fix: 10.0 um read -27.6 and -6.4 ns, and
  10.1 um centred the two ends at -38.8 and -14.9 ns. 0.1 um moves the lag by -11.3 ns cold and -8.5 ns hot.
- **The follower groups still loaded y1 with 42 fF and w1 with 71 fF.** Each joins two groups of 18 PMOS, one in
  each cell, which were 150 um long with every finger in its own well, and each finger's ring had its own strap:
  24 Metal5 straps on w1, beside the straps of the stack nodes of the same devices (sw4 and s4, about 10 fF each).
  Fix: PMOS on one bulk net abut with merged NWells and rings joined on Metal1, one strap a run, which shortened the
  groups to 117 um. Cell 2's Mw4 went back to the middle of its group, where its two halves form one run. y1 fell to
  28.9 fF and w1 to 40.2 fF, and the lag moved to -49.2 and -23.1 ns, so Rc went back to 10.0 um.
- **w1's upper track still ran 167 um.** A run was strapped on its first ring, which in cell 1 is the one farther
  from the centre line, and in cell 2 the halves whose source is w1 or y1 (M4b, Mw4b) lay on the far side of their
  pairs. Fix: the ring nearer the centre is strapped, and cell 2's halves are swapped (still common-centroid). The
  track now runs 115 um, w1 fell to 35.2 fF and y1 to 27.1 fF, and the lag at 10.0 um reads -39.5 and -14.6 ns. One
  free slot beside a quiet track instead of two raised w1 to 42.1 fF.
- **Abutting wells 0.6 um apart failed NW.b** 132 times, since Magic's NWell spacing (0.62 um) takes no account of
  the net. Fix: the wells of one run touch.
- **A ring bridge failed M1.a** once, where a bridge at the middle of a tall ring met a short ring near its top
  corner and left a 0.08 um notch. Fix: each bridge runs at the middle of the lower of its two rings.
- **w1 stays above 30 fF.** Its upper track runs 115 um across the centre line and its lower one 67 um over the two
  wells (the dummies at both ends of each well are tied to it), and with free slots on both sides 14.4 fF of the
  35.2 fF goes to the substrate. The rest is its eight source straps beside the stack nodes' straps (about 4 fF to
  each of sw4 and s4) and the well straps. Not fixed: the aim needs the groups shorter still, for instance
  multi-finger devices with shared diffusion in place of one generated device a finger.

### Isolated p-wells

Each NMOS follower stack of both cells (M1, M2, Mw1 and Mw2) is drawn in its own isolated p-well, as in the trial
below. Its four fingers and a dummy at each end are generated devices without a ring, placed in one row 1.25 um
apart for the Metal2 pads of their straps (M2.b). A p+ tap at each end is joined on Metal1 to the dummy's outer
column, and the dummies are tied to the well net. The NWell ring (1.05 um, n+ tap to vdd), the nBuLay inset and the
p+ substrate ring at vss are the trial's. cccfa's isolbox takes the drawn box: w is 32.09 um plus both taps, and l
is 3.34 um plus the finger's width. The banded layout draws them as the single row did.

| Stack | Well net | Box w x l (um) | Hole (um2) | isolbox at 1.5 V reverse, tt |
|---|---|---|---|---|
| M1, cell 1 | xcell1_n1 | 32.69 x 4.30 | 67.3 | 63.2 fF |
| M2, cell 1 | a | 32.69 x 4.30 | 67.3 | 63.2 fF |
| Mw1, cell 1 | xcell1_n1w | 32.69 x 5.59 | 106.8 | 90.0 fF |
| Mw2, cell 1 | w1 | 32.69 x 5.59 | 106.8 | 90.0 fF |
| M1, cell 2 | xcell2_n1 | 32.69 x 5.14 | 93.0 | 80.7 fF |
| M2, cell 2 | w1 | 32.69 x 5.14 | 93.0 | 80.7 fF |
| Mw1, cell 2 | xcell2_n1w | 33.13 x 3.84 | 54.0 | 54.4 fF |
| Mw2, cell 2 | y1 | 33.13 x 3.84 | 54.0 | 54.4 fF |

The capacitances of the nets in the extraction (every capacitor on the net, without the isolbox, the devices' Metal1
included) are below, against the same measure of signoff's extraction of the layout before the wells (94485cc) and
of the single row with the wells (69ba4bd schematic). The single row's rise over 94485cc came mostly from the wider
PMOS of the new schematic: w1, for one, couples about 47 fF each to xcell2_n1 and xcell1_n1w, the gates of the M4
and Mw4 whose NWell is w1, and it still does in the banded layout. The 97, 54, 66 and 39 fF once quoted for y1, z1,
z2 and w1 are not what this measure gives on 94485cc.

| Net | 94485cc | Single row | Banded | Junctions added |
|---|---|---|---|---|
| y1 | 253 fF | 405 fF | 87 fF | 54 fF |
| z1 | 128 fF | 180 fF | 72 fF | |
| z2 | 154 fF | 194 fF | 53 fF | |
| w1 | 152 fF | 324 fF | 141 fF | 171 fF |
| a | 79 fF | 175 fF | 68 fF | 63 fF |
| xcell1_n1, xcell1_n1w | | 116, 125 fF | 75, 93 fF | 63, 90 fF |
| xcell2_n1, xcell2_n1w | | 143, 103 fF | 74, 57 fF | 81, 54 fF |

The arm rows on the banded extraction read D +1.84, +1.70 and +2.51 % and Req -0.14, -0.48 and +0.71 % at tt, ss
and ff (`signoff run signoff/fdnr.toml`), against +2.21, +2.02 and +2.94 % and +0.58, +0.50 and +1.37 % on the
single row (run of efdc520) and -0.04 and -0.14 % on the schematic at tt. Magic's DRC and the kit's KLayout deck
pass, as do `make layout-rules`, netgen's match run from the Makefile and the box check (isowell_mismatches = 0).

- **The KLayout deck found four pSD.k errors** on the well taps of cell 2's W buffer. Cause: a tap as tall as its
  0.5 um fingers and 0.3 um wide holds 0.15 um2 of pSD, against 0.25 um2. Fix: a tap is widened to 0.26 um2 over
  its height where that is more than 0.3 um (0.52 um there), and the isolbox w follows.
- **Magic gave each finger in a well its own substrate as bulk.** Extracted cell by cell, a device gets the substrate
  node of its generated cell (xcell1_mw1b_1/sub), never the isolated well that the top cell draws round it. Fix:
  layout/extract_magic.tcl flattens the cell first, as signoff does.
- **signoff's LVS refuses fdnr4**, as it refused the trial: "in the schematic, xcell1/xiso1 uses isolbox, which is
  neither a defined subcircuit nor a device of the kit", for all eight wells. Not fixed (signoff/pending,
  fdnr:lvs:fdnr4). Standing in, `make lvs-own`: Magic's flat extraction against the schematic flattened by
  layout/flat_schematic.py without its isolbox, sizes compared, and layout/isowell_check.py on every well.
  `make pex` adds the eight isolbox to Magic's netlist, and signoff's pex check matches it with the whole schematic.
- **netgen compared every cccfa device at k = 1.** It takes a subcircuit's default parameters, never the
  instance's, so it read w = 2 um against the 1.92 um drawn for m1a of cell 1. It also reported mm_ok as a property
  with no partner. Fix: layout/flat_schematic.py writes the schematic flat with each parameter evaluated, and leaves
  out mm_ok, which only switches mismatch on in simulation.
- **netgen counted nine more devices in the layout.** They were the dummies, whose drain, gate and source share one
  net, merged by netgen into one for each net. signoff drops such dummies. Fix: layout/magic_netlist.py leaves them
  out of the netlist that netgen reads (--drop-shorted), never out of the one simulated.
- **The box check read the wrong nets.** KLayout joined the shapes of one layer only where they formed one polygon,
  so four wells read as unnamed nets, and the undivided active of every PMOS shorted vdd, vss and four other nets.
  Fix: every layer in layout/isowell_check.py's connectivity is joined to itself, and the gates are cut out of the
  active.
- **The layout fault would have been caught for the wrong reason.** signoff's LVS fails on the clean cell as well,
  so fails = "lvs" no longer named a check that passes without the slip. Fix: the fault runs `make lvs-own`, which
  passes on the clean copy and fails on the patched one with netgen's mismatch on dp, spo and cp of both cells.
- **The wells are much larger than the schematic's estimate.** The v4-cell schematic held boxes of 9.17 x 9.17 to
  10.42 um (41 to 47 fF of junction), and the drawn boxes are 32.7 x 3.8 to 5.6 um (54 to 90 fF), because the
  fingers and dummies stand apart in a row. Not fixed: the trial's shared diffusion (s, mid, d, mid, s) with the
  dummies as end fingers would take about a quarter off each well's length (estimated, not drawn).

## Isolated p-well trial (isowell)

We drew one follower stack of cccfa (m1a over m1b, each 2 um as two fingers of 1 um, l = 3 um) in its own isolated
p-well before any cell depends on the device. The four fingers share one n+ row (s, mid, d, mid, s), a p+ tap at
each end ties the well to s on Metal1, and the NWell ring is 1.05 um wide with an n+ tap to vdd, as the kit's isolbox
cell draws it and as diodes.lib assumes (aw = (w - 2.1u)(l - 2.1u)). nBuLay stops 0.4 um inside the ring's outer
edge. A p+ ring outside ties the substrate to vss. The cell is layout/isowell.tcl, its schematic layout/isowell.spice
and its configuration layout/isowell.toml, which sits outside signoff/ so that CI does not run it. `make
isowell-trial` draws it and runs every check below.

| Figure | Value |
|---|---|
| Isolated p-well (NWell hole) | 16.08 x 2.24 um, 36.0 um2 |
| isolbox box (NWell outer edge), w x l | 18.18 x 4.34 um, 78.9 um2 |
| Cell with the substrate ring | 19.26 x 5.42 um (signoff's area figure 105.9 um2) |
| s in Magic's extraction (wiring and overlap only) | 4.3 fF |
| isolbox, p-well to ring at 1.5 V reverse (tt, 27 C) | 33.9 fF |
| isolbox, p-well to ring at 0 V | 49.5 fF |
| isolbox, ring node to the well and the substrate (well 1.8 V, ring 3.3 V) | 51.8 fF |
| Follower gain at 2 uA, tt / ss -40 C / ff 85 C, drawn stack | 0.9975 / 0.9976 / 0.9973 |
| Same, bulk on the substrate as in cccfa | 0.8012 / 0.7927 / 0.8101 |

Every margin inside the hole is at its HV minimum: 0.62 um from the n+ row and the p+ taps to the NWell (NW.d1,
NW.f1), which also gives the 1.24 um nBuLay enclosure of nmosi.b. One tap instead of two would shorten the hole by
0.51 um (not drawn). Magic's DRC (full) and the kit's KLayout deck (main and maximal, nmosi.b to nmosi.g included)
pass, and netgen matches Magic's extraction once the isolbox is left out. The capacitances are from
layout/isolbox_cap.sp (diodes.lib through cornerDIO.lib, dio_tt), the gains from layout/isowell_follower.sp run by
`signoff sim` at each corner on the extracted netlist with its isolbox (`make isowell-trial` run of 00b3cc2).

- **The isolbox nodes are easy to reverse.** In `isolbox isosub NWell bn`, isosub is the isolated p-well (the anode
  of dpwdnw) and bn the substrate (the anode of ddnwpsub), so the instance is `xiso s vdd vss`. Written the other way
  round, the 34 fF junction lands on vss and the substrate diode on s. Fix: layout/isowell_check.py names the nets
  of the taps in the hole, in the ring and outside it, and fails when they differ from the schematic's.
- **Magic's first DRC run found 71 errors.** The gate contacts' via1 pads came within 0.21 um of the Metal2 strap
  that joins the two s columns (M2.b), and the tap contact strips had no Metal1 overlap at their ends (M1.c1). Fix:
  the gates are strapped on Metal1 alone (viagate 0), and Metal1 runs 0.05 um past each contact strip on both sides.
- **Magic extracts neither the isolbox nor its junction.** The well becomes the bulk net s, and s carries 4.3 fF of
  wiring against 33.9 fF of junction, so `signoff extract` refuses the cell. Fix: layout/isowell_check.py matches
  each drawn box (w, l, ring, nBuLay overlap, tap nets) with the schematic's isolbox and adds it to Magic's netlist,
  which isowell.toml names as `extracted`. signoff's pex check matches that netlist with the whole schematic.
- **signoff's LVS refuses a schematic that holds an isolbox.** It sends the cell to the kit's KLayout deck and stops
  on "in the schematic, xiso uses isolbox, which is neither a defined subcircuit nor a device of the kit", for an X
  line, a D line and with diodes.lib among the cell's schematic files. Not fixed (a tool row in signoff/pending).
  Standing in: netgen run from the Makefile on the schematic without the isolbox, with sizes compared, together with the box check
  and the pex match above.
- **The 1.05 um ring is wider than the rules need.** An n+ tap with 0.24 um of NWell on each side fits in 0.78 um,
  which would take about 12 um2 off the box (not drawn), but the model's area and perimeter would then no longer
  follow from one w and l. We keep the kit's ring.

## Model

- **The model's FDNR deck did not parse.** ngspice stopped on "Undefined parameter [vcm]" in the model bench's deck of
  both arms. Cause: the deck included the whole netlist of the bench's cells, which holds the subcircuit `vcm`, and
  the arm circuit it shares with the fdnr benches names its port level `.param vcm`; the cell benches include cccfa,
  fdnr2 and fdnr4 alone and never met the clash. Fix: the model bench writes a netlist of those three cells for that
  deck (benches/model.py, `subcircuits`).
- **Arms alone, without the node capacitance, put the model's edge about 0.5 % off.** A phasor study of the model's
  equations with 200 fF on na and nb moved the edge -0.5 %, a quarter of the row's 2 % at one stroke. Cause: fdnr2's
  port is 82 to 104 fF (arm deck) and the resistor ends and wiring add as much again. Fix: the model holds a capacitance
  on every node, measured at the corner (the passives deck for the resistor ends and wiring, the arm deck for the
  ports), and the arm's lag is the fitted lag less the port's own 2 Cp Req.
- **The model reads 0.7 to 0.85 % above the transistors on the committed codes.** +0.71 % at tt, +0.85 % at ss and
  +0.73 % at ff (model bench, `make model-check`). The trim curve (`make model-curve`, docs/model-records.md) shows
  where it comes from: at tt the error falls from +0.99 % on code 3 to +0.16 % on code 16 and -0.20 % on code 28, so
  the model's edge moves about 0.070 kHz a code where the transistors' moves 0.057. The arms are measured once, on
  the arm deck's emulated lock at a master Rx of 100 kOhm times rhigh's ratio (about code 16's unit Rx), and scaled to
  each code's Rx as D/Rx and Req/Rx; the arms' D does not follow the unit Rx that closely, likely because the W2 bias
  comes from iref and not from the lock (not checked alone). Not fixed, as the row (2 %) is met at every corner and
  at both temperature ends; measuring the arms at the code's own Rx is the fix left.

## Faults

- **The edge row alone did not catch the C2 slip at every corner.** With fdnr2's C2 at fdnr4's size the edge on the
  committed code reads +3.01 % at tt and +3.10 % at ff but +2.75 % at ss against the ladder, inside edge_vs_ladder's
  +-3 %, and the passband and zero rows stay met (0.44 dB, 55 dB and more). Cause: the slip moves the edge by about
  +2.1 to +2.4 %, and the slow corner's code sits lowest in the trim window. Fix: the fault is judged by the project
  row trim_window (+0.6 to +1.0 % on the committed code), which it leaves at every corner by 1.7 points or more.
- **Two fault patches no longer applied to the plan-v4 cells.** The lock's +I_test patch still named the old
  rxlock's lines (hunk at line 105, I_src at 27 um), and both it and the C2 patch missed their context once the
  cells' comments were rewritten as labels. `git apply --check` refused both. Fix: both patches were made again
  against the current cells with the same one-line changes.

## Crossings (make crossings)

`make crossings` ran every cell bench and the filter's ac, without mismatch, at the four crossings of
benches/crossings.toml (ss_3v6_m40, ff_3v0_85, ss_bcs_3v0_m40, ff_wcs_3v0_85), on commit a45cdc0: schematic, with
fdnr4 extracted. These points are outside the signed-off corners, and no row gates on them. The ac bench takes the
code of the signed-off corner that shares the crossing's iref_scale, and is not trimmed again.

- **The edge leaves +-3 % on a code trimmed at another supply.** At ss_3v6_m40 the slow corner's code 3 (trimmed at
  3.0 V) puts the edge +3.52 % above the ladder; the other crossings read -1.89 to +1.80 %. Passband deviation
  stays within 0.43 dB, the zeros at 49.2 dB or more, and the acquisition within 178 ns. Cause: the edge rises about
  2.8 % from 3.0 to 3.6 V at ss, -40 C on one code. Not fixed: the code is chosen per part at its own supply
  (datasheet, Trim), and a part that moves supply after trim needs the drift rows met first.
- **The cell collapses at ss with the low-resistance passives, hot.** The cccfa bench at ss_bcs_3v0_m40, 85 C,
  3.0 V reads beta 0.41 (0.80 to 0.82 elsewhere) and an X-Y offset of 117 mV: rhigh at 0.656 of typical makes the lock ask
  for IB = 2.36 uA on the slow process, and the followers' gain falls to half. The cause inside the cell was not
  looked into; the IB limit (3 uA) is not reached. Not fixed.
- **The lag grows where rhigh is low.** On the fdnr bench the residual lag reads +79 / +107 ns (fdnr2 / fdnr4) at
  ff_3v0_85 and +77 / +91 ns at ss_bcs_3v0_m40, against -50 to 0 ns at the signed-off ss points. The likely cause, not checked alone: the lead Rc follows rhigh
  down while the loop's own lag does not. Not fixed.
- The lock locked at every crossing (phase margin 63.7 to 78.4 deg, twin difference 127 to 196 mV, start-up 155 to
  196 us in the cell bench); the DAC stays monotonic (DNL within 0.007 LSB); the vcm loop keeps 86 deg.
