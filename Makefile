CORNER ?= tt_3v3_27
CORNERS := tt_3v3_27 ss_3v0_m40 ff_3v6_85
CONFIG := signoff/venladder.toml
SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= $(shell nproc)
CELL_BENCHES := cccfa fdnr rxlock idac5 bias vcm outbuf
CROSSINGS := ss_3v6_m40,ff_3v0_85,ss_bcs_3v0_m40,ff_wcs_3v0_85

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
LAYOUT_DIR ?= build/layout

NODESET_DIR := build/nodeset
# Every corner at both supply ends too (thd, startup_fast_3v0, supply_edge), where Newton fails from the corner's own
# supply: corner:vdd
NODESET_SUPPLIES := tt_3v3_27:3.0 tt_3v3_27:3.6 ss_3v0_m40:3.6 ff_3v6_85:3.0
NODESET_DUMPS = $(foreach c,$(CORNERS),$(NODESET_DIR)/opdump/$(c)/spec/opdump/$(c)/nodes.txt) \
  $(foreach p,$(NODESET_SUPPLIES),$(NODESET_DIR)/opdump/$(subst :,_,$(p))/spec/opdump/$(subst :,_vdd_,$(p))/nodes.txt)

.PHONY: nodeset sim trim mc cells crossings test meas-test signoff pending datasheet clean fdnr-layout fdnr-extract lvs lvs-own pex isowell-trial fdnr-picture layout-rules model-check model-curve lock-codes wire-cap

# The benches' nodesets: the settled state of benches/opdump.sp (the whole filter, the drawn fdnr4 extracted) at
# the three corners and at the other supply ends, turned by benches/nodeset.py into build/nodeset/filter.inc and,
# under the lock-loop top's names, stab.inc
nodeset: fdnr-layout
	$(MAKE) --no-print-directory pex
	rm -rf $(NODESET_DIR) && mkdir -p $(NODESET_DIR)
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) opdump --corner $$corner --samples 0 --out $(NODESET_DIR)/opdump/$$corner -j 1 \
	    > $(NODESET_DIR)/opdump-$$corner.log 2>&1 & \
	done; \
	for pair in $(NODESET_SUPPLIES); do \
	  corner=$${pair%%:*}; supply=$${pair##*:}; \
	  $(SIGNOFF) sim $(CONFIG) opdump --corner $$corner --at vdd=$$supply --samples 0 \
	    --out $(NODESET_DIR)/opdump/$${corner}_$$supply -j 1 > $(NODESET_DIR)/opdump-$${corner}_$$supply.log 2>&1 & \
	done; wait
	$(PYTHON) benches/nodeset.py $(NODESET_DIR)/filter.inc $(NODESET_DUMPS)
	$(PYTHON) benches/nodeset.py --lock-loop $(NODESET_DIR)/stab.inc $(NODESET_DUMPS)

# AC, step and 2 kHz transient of the whole filter at one corner. signoff sim judges every row at the corner given;
# benches/verdict.py reads its table and fails on a failed simulation or on a missed row that applies at that corner
sim: nodeset
	$(SIGNOFF) sim $(CONFIG) ac step tran --corner $(CORNER) --samples 0 --out build/sim/$(CORNER) -j $(JOBS); \
	$(PYTHON) benches/verdict.py build/sim/$(CORNER)/spec/table.md --config $(CONFIG) --corner $(CORNER) --exit-status $$?

# Trim search at every corner; writes trim/codes.inc
trim: nodeset
	mkdir -p build
	pids=""; for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) trim --corner $$corner --out build/trim/$$corner -j 1 > build/trim-$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(foreach c,$(CORNERS),build/trim-$(c).log); exit $$status
	$(PYTHON) benches/trim_collect.py $(foreach c,$(CORNERS),build/trim/$(c)) > trim/codes.inc.new
	mv trim/codes.inc.new trim/codes.inc

# Fixed-seed mismatch run, 100 samples at 3.0 V on the slow corner's code, both temperatures; draws
# docs/mc_histogram.png (needs matplotlib), then judges the yield row as sim does
mc: nodeset
	$(SIGNOFF) sim $(CONFIG) yield --samples 100 --out build/mc -j $(JOBS); status=$$?; \
	$(PYTHON) docs/plots.py build/mc/spec/yield docs/mc_histogram.png --samples 100 \
	  --source "make mc, yield bench, 100 fixed-seed samples, schematic with fdnr4 extracted" || exit 1; \
	$(PYTHON) benches/verdict.py build/mc/spec/table.md --config $(CONFIG) --exit-status $$status

# Cell benches at the typical and slow corners
cells: nodeset
	for bench in $(CELL_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt_3v3_27,ss_3v0_m40 --out build/cells/$$bench -j $(JOBS) || exit 1; \
	done

# docs/datasheet.md and its plots (needs matplotlib). It reads the whole sign-off run in build/signoff/venladder
# (made here if absent), runs the filter benches at any corner whose plot records that run lacks, and the blocks deck
# (benches/blocks.sp: block currents, levels) at the three corners; docs/mc_histogram.png comes from make mc
DATASHEET_DIR := build/datasheet
comma := ,
empty :=
space := $(empty) $(empty)
datasheet: nodeset
	test -f build/signoff/venladder/report.json || $(SIGNOFF) run $(CONFIG) -j $(JOBS)
	$(PYTHON) benches/split_supply.py cells/venladder.spice $(DATASHEET_DIR)/venladder_blocks.spice
	rm -rf $(DATASHEET_DIR)/blocks $(DATASHEET_DIR)/filter
	$(SIGNOFF) sim benches/datasheet.toml blocks --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 \
	  --out $(DATASHEET_DIR)/blocks -j 3
	missing=$$($(PYTHON) docs/datasheet.py --missing) || exit 1; for corner in $$missing; do \
	  $(SIGNOFF) sim $(CONFIG) ac step thd noise --corner $$corner --samples 0 --out $(DATASHEET_DIR)/filter/$$corner \
	    -j $(JOBS) > $(DATASHEET_DIR)/filter-$$corner.log 2>&1 \
	    || echo "datasheet: rows missed at $$corner (the run's records are what the plots need); see $(DATASHEET_DIR)/filter-$$corner.log"; \
	done
	$(PYTHON) docs/datasheet.py

# Each block's bench and the whole filter's ac at the crossings outside the signed-off corners
# (benches/crossings.toml); each bench's table is left in build/crossings/BENCH/spec/table.md
crossings: nodeset
	mkdir -p build
	for bench in $(CELL_BENCHES) ac; do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 --out build/crossings/$$bench -j $(JOBS) \
	    > build/crossings-$$bench.log 2>&1 || echo "crossings: $$bench failed, see build/crossings-$$bench.log"; \
	done

# The lock's balance on all 32 codes at the three corners, from the operating point and from a 10 us supply ramp,
# on the lock alone (benches/lock_codes.py); writes docs/lock-codes.md and fails on any code off balance.
# LOCK_CODES=0,16,31 runs some codes only, and the record then fails on the codes left out.
LOCK_CODES ?=
LOCK_CODES_JOBS ?= 2
lock-codes:
	rm -rf build/lock_codes && mkdir -p build/lock_codes
	status=0; for corner in $(CORNERS); do \
	  LOCK_CODES=$(LOCK_CODES) LOCK_CODES_JOBS=$(LOCK_CODES_JOBS) $(SIGNOFF) sim $(CONFIG) lock_codes --corner $$corner \
	    --samples 0 --out build/lock_codes/$$corner -j 1 > build/lock_codes/$$corner.log 2>&1 || status=1; \
	done; \
	$(PYTHON) benches/lock_codes_record.py build/lock_codes docs/lock-codes.md || status=1; exit $$status

# The model against the transistors on the committed codes, the three corners in parallel
model-check: nodeset
	mkdir -p build
	pids=""; for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --out build/model/$$corner -j 1 \
	    > build/model-$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CORNERS); do \
	  echo "$$corner:"; grep -hE "^(code|ladder_edge_khz|transistor_edge_khz|edge_khz|edge_err_pct) = " \
	    build/model/$$corner/spec/model/$$corner/command.log \
	    || { echo "  no model figures, see build/model-$$corner.log"; status=1; }; \
	  grep "^row model_edge" build/model-$$corner.log || status=1; \
	done; exit $$status

# The model's records too long for CI: the trim curve of all 32 codes at each corner (three codes against the
# transistors) and the committed code at both temperature ends of the slow corner; written to docs/model-records.md
model-curve: nodeset
	mkdir -p build
	pids=""; for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model_curve --corner $$corner --samples 0 --out build/model_curve/$$corner -j 1 \
	    > build/model_curve-$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) sim $(CONFIG) model --corner ss_3v0_m40 --at temp=-40,85 --samples 0 --out build/model_temp -j 2 \
	  > build/model_temp.log 2>&1; status=$$?; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	$(PYTHON) benches/model_records.py build docs/model-records.md || status=1; exit $$status

# Drawn fdnr4: Magic script, then nSD and EXTBlock on rhigh
fdnr-layout:
	mkdir -p build
	LAYOUT_DIR=$(LAYOUT_DIR) $(MAGIC) layout/fdnr4.tcl > build/fdnr-layout.log 2>&1 || (cat build/fdnr-layout.log; exit 1)
	@grep "bounding box\|fdnr4 well" build/fdnr-layout.log
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/finish_gds.py $(LAYOUT_DIR)/fdnr4_magic.gds build/gds/fdnr4.gds

# Magic's flat extraction of the built GDS: the netlist for netgen (build/extract/fdnr4_lvs.spice) and the C-only
# one (fdnr4.spice), both given the schematic's subcircuit line
EXTRACT_DIR := build/extract
FDNR_SCHEMATIC := cells/fdnr4.spice cells/cccfa.spice
fdnr-extract:
	mkdir -p $(EXTRACT_DIR) build/lvs
	CELL=fdnr4 EXTRACT_DIR=$(EXTRACT_DIR) $(MAGIC) layout/extract_magic.tcl > build/fdnr-extract.log 2>&1 \
	  || (tail -20 build/fdnr-extract.log; exit 1)
	$(PYTHON) layout/magic_netlist.py $(EXTRACT_DIR)/fdnr4_lvs.spice $(FDNR_SCHEMATIC) --cell fdnr4 --drop-shorted \
	  -o build/lvs/fdnr4_layout.spice
	$(PYTHON) layout/magic_netlist.py $(EXTRACT_DIR)/fdnr4.spice $(FDNR_SCHEMATIC) --cell fdnr4 -o $(EXTRACT_DIR)/fdnr4_ports.spice

# Magic's DRC, the kit's KLayout deck and signoff's LVS, then the own match. signoff's LVS refuses a schematic with
# an isolbox (signoff/pending), so netgen matches the layout with the flattened schematic less its isolbox, and
# layout/isowell_check.py matches every drawn well with the schematic's isolbox
lvs:
	LAYOUT_DIR=$(LAYOUT_DIR) $(MAGIC) layout/drc_magic.tcl > build/fdnr-drc-magic.log 2>&1
	@grep "^DRC:" build/fdnr-drc-magic.log || true
	@grep -q "^magic_drc_errors = 0$$" build/fdnr-drc-magic.log || (grep magic_drc_errors build/fdnr-drc-magic.log; exit 1)
	$(SIGNOFF) run signoff/fdnr.toml --only drc,lvs
	$(MAKE) --no-print-directory lvs-own

lvs-own: fdnr-extract
	$(KLAYOUT_PYTHON) layout/flat_schematic.py $(FDNR_SCHEMATIC) --cell fdnr4 --no-isolbox -o build/lvs/fdnr4_noiso.spice
	cd build/lvs && netgen -batch lvs "fdnr4_layout.spice fdnr4" "fdnr4_noiso.spice fdnr4" \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl netgen.out > netgen.log 2>&1
	@grep -q "^Final result: Circuits match uniquely.$$" build/lvs/netgen.out && \
	  ! grep -q "Property errors were found" build/lvs/netgen.out \
	  || (grep -A12 "^Subcircuit summary" build/lvs/netgen.out; grep "^Final result" build/lvs/netgen.out; \
	      echo "fdnr4: netgen finds the layout unlike the schematic without its isolbox"; exit 1)
	@echo "fdnr4: netgen matches the layout with the schematic without its isolbox"
	$(KLAYOUT_PYTHON) layout/isowell_check.py build/gds/fdnr4.gds $(FDNR_SCHEMATIC) --cell fdnr4 \
	  > build/lvs/isowell_check.log || (grep "mismatch" build/lvs/isowell_check.log; exit 1)
	@grep "^isowell_mismatches" build/lvs/isowell_check.log

# C-only extraction with the isolbox of every drawn well added (Magic extracts none), the netlist that
# signoff/fdnr.toml and signoff/venladder.toml name as fdnr4's extracted; signoff's pex check matches it
pex: fdnr-extract
	$(KLAYOUT_PYTHON) layout/isowell_check.py build/gds/fdnr4.gds $(FDNR_SCHEMATIC) --cell fdnr4 \
	  --ext $(EXTRACT_DIR)/fdnr4.ext --extracted $(EXTRACT_DIR)/fdnr4_ports.spice --write $(EXTRACT_DIR)/fdnr4_own.spice \
	  > $(EXTRACT_DIR)/isowell_check.log || (grep "mismatch" $(EXTRACT_DIR)/isowell_check.log; exit 1)
	@grep "^extracted_\|^isowell_mismatches" $(EXTRACT_DIR)/isowell_check.log
	$(SIGNOFF) run signoff/fdnr.toml --only pex

# Isolated p-well trial on one follower stack (layout/isowell.toml, outside signoff/). Magic extracts no isolbox,
# so layout/isowell_check.py matches the drawn box with the schematic's and adds it to Magic's netlist, which
# isowell.toml signs off as its own extraction. signoff's LVS refuses the isolbox (the fdnr4 row in signoff/pending),
# so netgen, run from here, matches the schematic without the isolbox in its place
ISO_DIR := build/isowell
isowell-trial:
	mkdir -p $(ISO_DIR) build/gds
	LAYOUT_DIR=$(LAYOUT_DIR) $(MAGIC) layout/isowell.tcl > $(ISO_DIR)/layout.log 2>&1 || (cat $(ISO_DIR)/layout.log; exit 1)
	@grep "^isowell " $(ISO_DIR)/layout.log
	$(KLAYOUT_PYTHON) layout/finish_gds.py $(LAYOUT_DIR)/isowell_magic.gds build/gds/isowell.gds
	CELL=isowell LAYOUT_DIR=$(LAYOUT_DIR) $(MAGIC) layout/drc_magic.tcl > $(ISO_DIR)/drc-magic.log 2>&1
	@grep "^DRC:" $(ISO_DIR)/drc-magic.log || true
	@grep -q "^magic_drc_errors = 0$$" $(ISO_DIR)/drc-magic.log || (grep magic_drc_errors $(ISO_DIR)/drc-magic.log; exit 1)
	CELL=isowell EXTRACT_DIR=build/extract $(MAGIC) layout/extract_magic.tcl > $(ISO_DIR)/extract.log 2>&1
	$(KLAYOUT_PYTHON) layout/isowell_check.py build/gds/isowell.gds layout/isowell.spice \
	  --ext build/extract/isowell.ext --extracted build/extract/isowell.spice --write build/extract/isowell_own.spice
	grep -v -i " isolbox " layout/isowell.spice > $(ISO_DIR)/isowell_noiso.spice
	cd $(ISO_DIR) && netgen -batch lvs "../extract/isowell_lvs.spice isowell" "isowell_noiso.spice isowell" \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl netgen.out > netgen.log 2>&1
	@grep -q "^Final result: Circuits match uniquely.$$" $(ISO_DIR)/netgen.out && \
	  ! grep -q "Property errors were found" $(ISO_DIR)/netgen.out || (tail -20 $(ISO_DIR)/netgen.out; exit 1)
	@echo "netgen without the isolbox: circuits match uniquely"
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(ISO_DIR)/
	cd $(ISO_DIR) && PDK=ihp-sg13g2 ngspice -b ../../layout/isolbox_cap.sp > isolbox_cap.log 2>&1
	@grep "_ff = " $(ISO_DIR)/isolbox_cap.log
	$(SIGNOFF) run layout/isowell.toml --only drc,pex
	$(SIGNOFF) extract layout/isowell.toml isowell

# The project's own measure of LU.b and the wide-metal spacing rules on the drawn cell
layout-rules:
	$(PYTHON) layout/rules.py build/gds/fdnr4.gds --cell fdnr4

# The layout picture of the datasheet (needs the GDS)
fdnr-picture:
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/fdnr4.gds docs/fdnr_layout.png

meas-test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/fdnr.toml -j $(JOBS)
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending

test: meas-test fdnr-layout lvs layout-rules nodeset signoff pending

clean:
	rm -rf build

# Wiring capacitance of fdnr4's high-impedance nets: Magic's C-only extraction of the metal stack alone
# above Metal1 (layout/wire_cap.py), so that no device, guard ring, well or junction is counted
WIRE_NETS := y1 z1 z2 w1 a t1 t2
wire-cap:
	mkdir -p build/wires
	$(KLAYOUT_PYTHON) layout/wire_cap.py strip build/gds/fdnr4.gds build/gds/fdnr4_wires.gds
	CELL=fdnr4_wires EXTRACT_DIR=build/wires $(MAGIC) layout/extract_magic.tcl > build/wires/extract.log 2>&1 \
	  || (tail -20 build/wires/extract.log; exit 1)
	$(PYTHON) layout/wire_cap.py sum build/wires/fdnr4_wires.spice $(WIRE_NETS)
