# goodwake-lna

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := signoff/crossings/crossings.toml
CROSSING_BENCHES := sparam noise startup wake powerdown loopgain input_block buffer_block bias_block model
SIZING_CORNERS := tt slow_cold fast_hot

.PHONY: setup check test layout signoff sizing plots crossings model two-tone two-tone-crossings clean

# Install the Python packages
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Draw the blocks, run the tests, then sign-off
# The sizing test simulates the drawn blocks, so the layout is drawn first and once.
check: layout test signoff

test:
	$(PYTHON) -m pytest -v tests

# Draw the core and its blocks into build/gds, then add the well junctions to the core's extraction
layout:
	$(PYTHON) -m goodwake.layout build/gds
	$(PYTHON) -m goodwake.wells

# Run sign-off on every configuration
signoff: layout
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

# Print the input stage's sizing tables at the three corners, one core each, outside CI
sizing:
	@mkdir -p build/sizing
	@pids=""; for corner in $(SIZING_CORNERS); do \
	  echo "signoff sim signoff/goodwake_lna.toml sizing --corner $$corner"; \
	  signoff sim signoff/goodwake_lna.toml sizing --corner $$corner --samples 0 -j 1 \
	    --out build/sizing/$$corner > build/sizing/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(SIZING_CORNERS); do \
	  cat build/sizing/$$corner/spec/sizing/$$corner/command.log 2>/dev/null; \
	  cat build/sizing/$$corner.log; \
	done; \
	exit $$status

# Run the shortest benches at the crossings of the specification's ranges, outside CI
# A bench whose row misses does not stop the others, and the target fails at the end.
crossings: layout
	@mkdir -p build; : > build/crossings.log; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  echo "signoff sim $(CROSSINGS) $$bench" | tee -a build/crossings.log; \
	  signoff sim $(CROSSINGS) $$bench --samples 0 >> build/crossings.log 2>&1 || status=1; \
	done; \
	echo "signoff sim $(CROSSINGS) junctions --schematic" | tee -a build/crossings.log; \
	signoff sim $(CROSSINGS) junctions --schematic --samples 0 >> build/crossings.log 2>&1 || status=1; \
	grep -E '^(signoff sim|[a-z_]+ [a-z_]+:|row )' build/crossings.log; exit $$status

# Compile the behavioural model into build/model
model:
	@mkdir -p build/model
	openvaf model/goodwake_lna.va -o build/model/goodwake_lna.osdi

# Run the transistor two-tone bench at tt and fast_hot, one run for each power, outside CI (about 25 minutes)
two-tone: layout
	@mkdir -p build
	signoff sim signoff/goodwake_lna.toml two_tone --corner tt,fast_hot --samples 0 --at power=-40,-35,-30,-25 \
	  -j 8 --out build/two_tone 2>&1 | tee build/two_tone.log
	$(PYTHON) -m goodwake.measure two_tone_fit build/two_tone/spec/two_tone | tee -a build/two_tone.log

# Run the same two-tone bench at the cold crossings, where the gain is highest, outside CI
# The model's IIP3 at these crossings comes from make crossings.
two-tone-crossings: layout
	@mkdir -p build
	signoff sim $(CROSSINGS) two_tone --corner ff_cold_low,ff_cold_high,tt_cold,ss_cold_bcs_high,ss_cold_bcs_nom --samples 0 --at power=-40,-35,-30,-25 \
	  -j 8 --out build/two_tone_crossings 2>&1 | tee build/two_tone_crossings.log
	$(PYTHON) -m goodwake.measure two_tone_fit build/two_tone_crossings/spec/two_tone | tee -a build/two_tone_crossings.log

clean:
	rm -rf build

# Draw the datasheet plots from the last sign-off runs, and the pictures of the layouts
plots:
	$(PYTHON) -m goodwake.plots
