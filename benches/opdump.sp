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
* Where Newton fails, the op is a 20 ms transient: the 10 MOhm bleeders and the lock settle well within it, so the
* nodesets start every bench near its settled op. The sources ramp over its first 10 us. With the isolated wells
* and the rebuilt masters a stepped start stopped on 'timestep too small' at tt and ff, a 1 us step at ff (on an
* isolbox junction of fdnr2), and 0.5 us finished there.
option trtol=1
set optran_step = 1u
if corner_key > 1.05
  set optran_step = 0.5u
end
* Newton and the stepping come first although they fail at tt and ff: a transient op started without them
* (optran 0 0 0) read NaN at iref on its first step and stopped on 'timestep too small'.
optran 1 1 1 $optran_step 20m 10u
set width=256
echo "iref_scale = $&corner_key" > nodes.txt
op
* The same transient at tt stopped on 'timestep too small' with NaN at iref in one run of two, so a failed op is
* tried once more on a quarter of the step.
strcmp failed $curplot const
if $failed = 0
  set optran_step = 0.25u
  optran 1 1 1 $optran_step 20m 10u
  op
end
* the op plot's vectors, before lock.inc adds its own; without an op the dump gets a line nodeset.py refuses
strcmp failed $curplot const
if $failed = 0
  echo "Error: no operating point" >> nodes.txt
else
  print allv >> nodes.txt
end
.include common/lock.inc
.endc
.end
