fdnr window bench: Req and D of both arms with the port moved to vcm -+ 0.25 V, one run
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/cccfa.spice
.include ../../cells/fdnr2.spice
.include ../../cells/fdnr4.spice
.include fdnr_circuit.inc

.control
set num_threads=1
option method=gear reltol=1e-4
set pass = 0
.include fdnr_zin.inc
.include fdnr_window.inc
.endc
.end
