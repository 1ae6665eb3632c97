PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELLS := cdac rstring bias preamp latch phases

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cells logic layout convert test clean crossings weights-mismatch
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
logic: build/cells/sar_logic.spice

build/logic/sar_logic.v: rtl/sar_logic.sv scripts/synth.tcl
	@mkdir -p build/logic
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth.tcl

build/cells/sar_logic.spice: build/logic/sar_logic.v scripts/gate_spice.tcl
	@mkdir -p build/cells
	tclsh scripts/gate_spice.tcl build/logic/sar_logic.v $(CELL_SPICE) $@

# LAYOUT
layout: build/layout/cdac.gds

build/layout/cdac.gds: layout/cdac.tcl
	@mkdir -p build/layout
	cd build/layout && PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cdac.tcl </dev/null
	@test -s $@

# Magic plots only with a display, so it runs under Xvfb from Debian's xvfb
.PHONY: layout-plot
layout-plot: build/layout/cdac.gds layout/plot.tcl
	command -v xvfb-run >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y xvfb xauth; }
	cd build/layout && xvfb-run -a magic -d XR -noconsole -rcfile $(MAGICRC) ../../layout/plot.tcl </dev/null
	convert build/layout/cdac.pnm -resize 640x -colors 64 doc/cdac_layout.png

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

# CROSSINGS
# Each block's shortest bench at the crossings of the supply, temperature and passive ranges
crossings: all
	tclsh scripts/crossings.tcl

# MAIN JOB
convert: all
	signoff sim signoff/datsplice.toml convert --corner tt

test: all
	tclsh tests/run.tcl

clean:
	rm -rf build
