* NODESETS
* Starting guesses for the operating point, one value a node at each corner, written by `make nodeset` from the
* op of benches/opdump.sp on the current netlists (extracted fdnr4 included). A nodeset moves only where Newton
* starts: the op still converges to the circuit's own solution, and the lock checks in lock.inc still void a run.
* Without them the lock's op needs ngspice's transient fallback, about 40 s an op.
.include ../../build/nodeset/filter.inc
