venladder opdump: the settled state on the corner's code, every node, for the benches' nodesets
* Not a row's bench: `make nodeset` runs it at the three corners and benches/nodeset.py turns the nodes it writes
* into build/nodeset/filter.inc.
.include common/dut.inc
.include common/ladder.inc
.param vdd_start=0
Vsrc src 0 dc {0.45*vdd} pwl(0 0 10u {0.45*vdd})
Vlad lin 0 dc 0 ac 1

.control
set num_threads=1
.include common/code.inc
set dumpfile = nodes.txt
.include common/settle.inc
.endc
.end
