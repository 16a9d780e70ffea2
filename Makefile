# scrim-preamp

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := tone noise ac psrr supply supply_step startup trimsweep trim live linearity model replica servo_loop replica_loop sink_ratio

# Debian packages that the targets run (patch applies the planted faults, time measures the signoff runs)
PACKAGES := tcl tcllib patch iverilog time

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR ?= build/layout
BLOCKS ?= input fold load trim core bias cascode_bias servo preamp

.PHONY: all tools results test unit signoff ci-profile layout macro-netlist layout-image headroom supply-ends noise-sources plots calibration clean

all: results

# install the packages that are missing
tools:
	@for tool in ngspice magic $(SIGNOFF); do \
		command -v $$tool > /dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@dpkg -s $(PACKAGES) > /dev/null 2>&1 || { \
		echo "installing $(PACKAGES)"; \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(PACKAGES) > /dev/null; \
	}

# typical-corner benches and their results table
results: tools macro-netlist
	$(SIGNOFF) sim signoff/preamp.toml $(BENCHES) --corner tt --samples 0 --out build/results
	@cat build/results/spec/table.md

# macro layout from the kit's device generators, .mag, .gds and the macro's LEF under build/
layout:
	LAYOUT_DIR=$(LAYOUT_DIR) LAYOUT_BLOCKS="$(BLOCKS)" $(MAGIC) layout/scrim_core.tcl < /dev/null
	for block in $(BLOCKS); do \
		LAYOUT_DIR=$(LAYOUT_DIR) LAYOUT_GDS=scrim_$$block $(MAGIC) layout/scrim_core.tcl < /dev/null || exit 1; \
	done

# extracted macro with its parallel fingers merged, which signoff/preamp.toml simulates
# One device for each group of fingers with the same nets and length makes a run of the macro about ten times as fast.
macro-netlist: layout
	$(SIGNOFF) extract signoff/macro.toml scrim_preamp --out build/macro_netlist
	tclsh lib/netlist.tcl build/extracted/scrim_preamp.spice build/extracted/scrim_preamp_merged.spice

# picture of the drawn macro for the documents
layout-image: layout
	$(PYTHON_EXE) layout/render.py $(LAYOUT_DIR)/scrim_preamp.gds doc/scrim_preamp.png

# everything CI runs
test: tools signoff unit

# Each run's time file sits beside its folder, because signoff empties the folder.
signoff: tools macro-netlist
	@mkdir -p build/signoff
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		/usr/bin/time -f "%e %U %S" -o build/signoff/$$(basename $$config .toml).time \
			$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	tclsh doc/ci_profile.tcl build/signoff

# run-time profile of the last signoff runs, into the README
ci-profile:
	tclsh doc/ci_profile.tcl build/signoff README.md

unit: tools
	tclsh tests/run.tcl

# headroom and current split at ss, 0 C, 1.62 V for codes 0 and 15
headroom:
	$(SIGNOFF) sim signoff/preamp.toml headroom --corner ss --schematic --out build/headroom
	@grep -A1 -E "^(code|v\(|input|sink|cascode|output_finger|source_finger|tail|servo_tail|split)" build/headroom/spec/headroom/ss/run.log | grep -v -- "--"

# output noise of every device at tt, poly resistors first
noise-sources:
	$(SIGNOFF) sim signoff/preamp.toml noise --corner tt --schematic --out build/noise
	@grep -E "^onoise_r\..*rbody_thermal" build/noise/spec/noise/tt/noise_sources.txt
	@grep -E "^onoise\.m\.[^ ]*msky130_fd_pr__[a-z0-9_]* " build/noise/spec/noise/tt/noise_sources.txt | sort -g -r -k3 | head -12

# held gain at both supply ends of each process corner, code chosen at 27 C and that supply
supply-ends:
	for corner in tt ss ff; do \
		$(SIGNOFF) sim signoff/preamp.toml trim --corner $$corner --samples 0 --at vdd=1.62,1.98 --at temp=0,27,85 --out build/supply_ends/$$corner || exit 1; \
	done

# datasheet plots from the signoff run's folders
plots:
	command -v gnuplot > /dev/null || apt-get install -y -qq gnuplot-nox
	tclsh doc/plots.tcl build/signoff/preamp doc/plots

# results and model tables of the signoff run, into the README and the datasheet
.PHONY: results-tables
results-tables:
	tclsh doc/results.tcl build/signoff/preamp README.md doc/datasheet.md

# calibration record on the model, parts trimmed by the production procedure at every corner
# Corners that differ only in temperature share a run (ss_hot is ss, ff_cold is ff). The part counts keep the
# whole target near 55 minutes on 4 cores, of which the 4000 parts on the model take about 37.
CALIBRATION := build/calibration
CALIBRATION_RUNS := tt ss ff ff_hot_low_supply ss_cold_low_passives ff_hot_low_supply_high_passives
CALIBRATION_PARTS := 400
CALIBRATION_WORST_PARTS := 2000
CALIBRATION_JOBS := 4
calibration: tools macro-netlist
	for run in $(CALIBRATION_RUNS); do \
		$(SIGNOFF) sim signoff/preamp.toml model --corner $$run --samples 0 --at temp=0,27,85 \
			-j $(CALIBRATION_JOBS) --out $(CALIBRATION)/model_$$run || exit 1; \
		$(SIGNOFF) sim signoff/preamp.toml noise --corner $$run --samples 0 --at temp=27 \
			--out $(CALIBRATION)/noise_$$run || exit 1; \
	done
	$(SIGNOFF) sim signoff/preamp.toml trimsweep --corner tt --samples 20 --at temp=0,27,85 \
		-j $(CALIBRATION_JOBS) --out $(CALIBRATION)/mismatch
	tclsh trim/calibration.tcl $(CALIBRATION) $(CALIBRATION_PARTS) $(CALIBRATION_WORST_PARTS) $(CALIBRATION_JOBS) \
		doc/calibration.md $(CALIBRATION)/parts/parts.csv

clean:
	rm -rf build
