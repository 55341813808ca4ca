fdnr drift bench: D of both arms at -40 and 85 C on one lock emulation each, for the gain product's drift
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
foreach pass -40 85
option temp=$pass
alter vctl dc = 1
.include fdnr_zin.inc
end
.endc
.end
