venladder opdump: the operating point on the corner's code, every node, for the benches' nodesets
* Not a row's bench: `make nodeset` runs it at the three corners and benches/nodeset.py turns the nodes it writes
* into build/nodeset/filter.inc.
.include common/dut.inc
.include common/ladder.inc
Vsrc src 0 dc {0.45*vdd} ac 1
Vlad lin 0 dc 0 ac 1

.control
set num_threads=1
.include common/code.inc
* Where Newton fails, the op is a 20 ms transient: the 10 MOhm bleeders and the lock settle well within
* it, so the nodesets start every bench near its settled op. Its step is held to 2 us: at tt on code 10 the
* lock-loop deck's transient stopped on 'timestep too small' at 5 and 10 us and finished at 1, 2 and 3 us.
optran 1 1 1 2u 20m 0
set width=256
echo "iref_scale = $&corner_key" > nodes.txt
op
* the op plot's vectors, before lock.inc adds its own
print allv >> nodes.txt
.include common/lock.inc
.endc
.end
