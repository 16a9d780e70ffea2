# scrim-preamp

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := tone noise ac psrr supply startup trimsweep trim replica
CROSSINGS := tone ac noise trimsweep startup

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR ?= build/layout
BLOCKS ?= input fold load trim core

.PHONY: all results test unit signoff layout headroom crossings noise-sources clean

all: results

# typical-corner benches and their results table
results:
	$(SIGNOFF) sim signoff/preamp.toml $(BENCHES) --corner tt --samples 0 --out build/results
	@cat build/results/spec/table.md

# core layout from the kit's device generators, .mag and .gds under build/
layout:
	LAYOUT_DIR=$(LAYOUT_DIR) LAYOUT_BLOCKS="$(BLOCKS)" $(MAGIC) layout/scrim_core.tcl < /dev/null

# everything CI runs
test: signoff unit

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

unit:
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

# shortest benches at the crossings of the corners
crossings:
	$(SIGNOFF) sim signoff/preamp.toml $(CROSSINGS) --corner ss --at temp=85 --out build/crossings/ss_85
	$(SIGNOFF) sim signoff/preamp.toml $(CROSSINGS) --corner ff --at temp=0 --out build/crossings/ff_0
	$(SIGNOFF) sim signoff/preamp.toml $(CROSSINGS) --corner ff --at temp=85 --at vdd=1.62 --out build/crossings/ff_85_1v62

clean:
	rm -rf build
