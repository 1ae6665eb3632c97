PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELLS := cdac rstring bias preamp latch phases

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cells logic layout convert test clean crossings weights-mismatch trial-copy agree-ideal datasheet flow flow-plot comparator-schematic
all: cells logic layout

# SCHEMATICS
cells: $(CELLS:%=build/cells/%.spice)

# bias, preamp and latch are drawn by hand. The regular arrays are written by a script of their
# own beside the sheet, committed, and rewritten only on request: a fresh clone gives files
# arbitrary times, so a rule from a script to its sheet would let make rewrite them on its own.
SHEET_SCRIPTS := $(wildcard cells/*_sheet.tcl)

.PHONY: schematics
schematics:
	for script in $(SHEET_SCRIPTS); do tclsh $$script $${script%_sheet.tcl}.sch || exit 1; done

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $<
	@test -s $@

# REGISTER
logic: build/logic/sar_logic.v build/cells/sar_logic.spice

# One Yosys run writes the gate netlist and its SPICE view
build/logic/sar_logic.v build/cells/sar_logic.spice &: rtl/sar_logic.sv scripts/synth.tcl $(CELL_SPICE)
	@mkdir -p build/logic build/cells
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth.tcl -- \
		rtl/sar_logic.sv build/logic/sar_logic.v build/cells/sar_logic.spice

# REGISTER FLOW
# The kit's stock OpenROAD flow and the slack at the four Liberty corners
flow:
	tclsh flow/run.tcl

# OpenROAD draws only with a display, so it runs under Xvfb from Debian's xvfb
flow-plot:
	command -v xvfb-run >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y xvfb xauth; }
	xvfb-run -a openroad -exit -no_init flow/plot.tcl </dev/null

# LAYOUT
# Magic exits 0 after an error in its script, so every drawing script exits 1 on its own error,
# and the old GDS and LEF go first so that a failed drawing never leaves an old one behind.
LAYOUTS := cdac rstring bias preamp latch phases
LAYOUT_GDS := $(LAYOUTS:%=build/layout/%.gds)
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): build/layout/%.gds: layout/%.tcl FORCE
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.lef
	cd build/layout && PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null
	@test -s $@

FORCE:

# Magic plots only with a display, so it runs under Xvfb from Debian's xvfb
.PHONY: layout-plot
layout-plot: layout layout/plot.tcl
	command -v xvfb-run >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y xvfb xauth; }
	for cell in cdac rstring; do \
		(cd build/layout && CELL=$$cell xvfb-run -a magic -d XR -noconsole -rcfile $(MAGICRC) ../../layout/plot.tcl </dev/null) || exit 1; \
		convert build/layout/$$cell.pnm -resize 640x -colors 64 doc/$${cell}_layout.png || exit 1; \
	done
	# the comparator's three cells side by side at one scale, bias, preamp and latch
	for cell in bias preamp latch; do \
		(cd build/layout && CELL=$$cell PX_PER_UM=30 xvfb-run -a magic -d XR -noconsole -rcfile $(MAGICRC) ../../layout/plot.tcl </dev/null) || exit 1; \
	done
	convert build/layout/bias.pnm build/layout/preamp.pnm build/layout/latch.pnm -background white \
		+append +repage -resize 900x -colors 64 doc/comparator_layout.png

# MISMATCH RECORDS
# Forty fixed-seed samples of the weights deck at ss, kept with the command that made them
WEIGHTS_MISMATCH := signoff sim signoff/datsplice.toml weights --corner ss --samples 40
weights-mismatch: all
	@mkdir -p doc/records
	$(WEIGHTS_MISMATCH) -j $$(nproc) --out build/weights-mismatch \
		> build/weights-mismatch.log 2>&1 || { cat build/weights-mismatch.log; exit 1; }
	{ echo "Written by make weights-mismatch on $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)."; \
	  echo "Command: $(WEIGHTS_MISMATCH) (schematic unless the cdac has its layout key)."; \
	  echo; grep -E '^(weights|row)' build/weights-mismatch.log; } > doc/records/weights-mismatch-ss.txt
	@grep -q 'weights ss mismatch:' doc/records/weights-mismatch-ss.txt

# COMPARATOR ON ITS SCHEMATIC
# The comparator row of datsplice.toml is measured on the extracted cells; this keeps the same
# bench on the schematics of bias, preamp and latch at the three corners, for comparison.
comparator-schematic: all
	@mkdir -p doc/records
	for corner in tt ss ff; do \
		signoff sim signoff/datsplice.toml comparator --corner $$corner --schematic \
			--out build/comparator-schematic-$$corner > build/comparator-schematic-$$corner.log 2>&1 || \
			{ cat build/comparator-schematic-$$corner.log; exit 1; }; \
	done
	{ echo "Written by make comparator-schematic on $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD 2>/dev/null || echo ', with uncommitted changes')."; \
	  echo "Command: signoff sim signoff/datsplice.toml comparator --corner CORNER --schematic (every cell on its schematic)."; \
	  for corner in tt ss ff; do echo; grep -E '^(comparator|row)' build/comparator-schematic-$$corner.log; done; } \
		> doc/records/comparator-schematic.txt
	@test $$(grep -c '^row comparator' doc/records/comparator-schematic.txt) -eq 3

# CROSSINGS
# Each block's shortest bench at the crossings of the supply, temperature and passive ranges
crossings: all
	tclsh scripts/crossings.tcl

# FIRST TRIAL AT THE END OF TRACK
# The convert bench on a copy whose register loads the MSB trial at the edge that ends track,
# at tt and at ff, where the top-plate reset NMOS leaks most once the top plate falls below ground
TRIAL_COPY := build/trial-copy
trial-copy:
	rm -rf $(TRIAL_COPY) && mkdir -p $(TRIAL_COPY)
	tar -cf - --exclude=./build --exclude=./.git . | tar -xf - -C $(TRIAL_COPY)
	echo "$$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD 2>/dev/null || echo ', with uncommitted changes')" > $(TRIAL_COPY)/source.txt
	cd $(TRIAL_COPY) && patch -p1 < tests/cases/trial_at_track_end.patch && $(MAKE) all
	cd $(TRIAL_COPY) && for corner in tt ff; do \
		signoff sim signoff/datsplice.toml convert --corner $$corner --out build/convert-$$corner \
			> build/convert-$$corner.log 2>&1 & done; wait
	@mkdir -p doc/records
	{ echo "Written by make trial-copy on $$(date -u +%Y-%m-%d), from a copy of commit $$(cat $(TRIAL_COPY)/source.txt)."; \
	  echo "The convert bench on a copy patched with tests/cases/trial_at_track_end.patch (extracted DAC core)."; \
	  for corner in tt ff; do echo; grep -E '^(convert|row)' $(TRIAL_COPY)/build/convert-$$corner.log; done; } > doc/records/trial-copy.txt
	@grep -q 'convert ff:' doc/records/trial-copy.txt

# IDEAL MODEL IN THE AGREE BENCH
# The agree bench at tt on a copy whose model runs its ideal parameters, which the residue
# check must tell apart from the model on the block runs' parameters. signoff sim exits 1 when
# that copy misses agree_residue, as it should, so the record is judged by its figures instead:
# the target fails unless the ideal model's residue exceeds the row's max.
AGREE_IDEAL := build/agree-ideal
AGREE_IDEAL_RUN ?= build/agree-tt
agree-ideal:
	rm -rf $(AGREE_IDEAL) && mkdir -p $(AGREE_IDEAL)
	tar -cf - --exclude=./build --exclude=./.git . | tar -xf - -C $(AGREE_IDEAL)
	echo "$$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD 2>/dev/null || echo ', with uncommitted changes')" > $(AGREE_IDEAL)/source.txt
	cd $(AGREE_IDEAL) && patch -p1 < tests/cases/agree_ideal_model.patch && $(MAKE) all
	-cd $(AGREE_IDEAL) && signoff sim signoff/datsplice.toml agree --corner tt --out $(AGREE_IDEAL_RUN) > agree-tt.log 2>&1
	@mkdir -p doc/records
	cd $(AGREE_IDEAL) && { echo "Written by make agree-ideal on $$(date -u +%Y-%m-%d), from a copy of commit $$(cat source.txt)."; \
	  echo "Command: signoff sim signoff/datsplice.toml agree --corner tt, on a copy patched with"; \
	  echo "tests/cases/agree_ideal_model.patch (the model on its ideal parameters, DAC core and string extracted)."; \
	  echo; grep -E '^(agree|row)' agree-tt.log; \
	  echo; grep -E '^(code_diff|residue)' $(AGREE_IDEAL_RUN)/spec/agree/tt/command.log; } > $(CURDIR)/doc/records/agree-ideal-tt.txt
	@grep -q '^residue_lsb = ' doc/records/agree-ideal-tt.txt || { cat $(AGREE_IDEAL)/agree-tt.log; exit 1; }
	@limit=$$(awk '/^name = "agree_residue"/ { row = 1 } row && /^max = / { print $$3; exit }' signoff/datsplice.toml); \
	awk -v limit="$$limit" '/^residue_lsb = / { found = 1; value = $$3 } \
		END { exit !(found && limit != "" && value + 0 > limit + 0) }' doc/records/agree-ideal-tt.txt || \
		{ echo "agree-ideal: the ideal model's residue_lsb does not exceed agree_residue's max of $$limit LSB"; exit 1; }

# DATASHEET
# Plots from the run folders of the last sign-off run, drawn by Debian's gnuplot-nox
DATASHEET_RUN ?= build/signoff/datsplice/spec
DATASHEET_NAME ?= $(DATASHEET_RUN)
datasheet:
	command -v gnuplot >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }
	tclsh scripts/datasheet.tcl $(DATASHEET_RUN) doc build/datasheet "$(DATASHEET_NAME)"

# MAIN JOB
convert: all
	signoff sim signoff/datsplice.toml convert --corner tt

test: all
	tclsh tests/run.tcl

clean:
	rm -rf build
