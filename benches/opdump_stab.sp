venladder opdump_stab: the lock-loop bench's operating point on the corner's code, every node, for its nodesets
* Not a row's bench: `make nodeset` runs it at the three corners (see benches/opdump.sp).
.include common/lockloop.inc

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
* the op plot's vectors only
print allv >> nodes.txt
.endc
.end
