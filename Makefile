# pemlin: benches, tests and sign-off

CONFIG := signoff/pemlin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The layout script needs the klayout module, which the kit's Python has.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
GDS := build/layout/pemlin.gds
CHANNEL_BENCHES := ac thd noise cmrr power record powerup loop release cm_recovery thd_ref fhp_match
BLOCK_BENCHES := pr_dc pr_rest pr_dynamic ota_dc cmfb_range

.PHONY: test pytest gds layout layout_plot signoff typical blocks tolerance caps crossings mismatch caps_matched

# What CI runs: product tests, the layout, then every configuration in signoff/,
# side by side, each into its own log.
test: pytest gds signoff

pytest:
	python3 -m pytest -q tests

# The GDS of every leaf and of the channel, drawn from layout/.
gds:
	$(LAYOUT_PYTHON) layout/pemlin_layout.py $(GDS)

# DRC, LVS and extraction of the drawn channel.
layout: gds
	signoff run signoff/pemlin_channel.toml --only drc,lvs,pex

# The top cell as a picture, doc/plots/layout.png, drawn from the GDS.
layout_plot: gds
	$(LAYOUT_PYTHON) tools/render_layout.py $(GDS) doc/plots/layout.png

signoff:
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Every channel bench at the typical corner, then the results table. signoff sim
# exits non-zero for a missed row too, so each bench must leave a fresh table.
typical:
	@mkdir -p build; touch build/typical.stamp; \
	for bench in $(CHANNEL_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt >/dev/null; \
	    test build/signoff/pemlin.sim.$$bench/spec/table.md -nt build/typical.stamp || \
	        { echo "$$bench left no table"; exit 1; }; \
	done; \
	head -2 build/signoff/pemlin.sim.ac/spec/table.md; \
	for bench in $(CHANNEL_BENCHES); do \
	    tail -n +3 build/signoff/pemlin.sim.$$bench/spec/table.md; \
	done

# Every block bench at the typical corner, with what each prints.
blocks:
	@mkdir -p build; touch build/blocks.stamp; \
	for bench in $(BLOCK_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt; \
	    test build/signoff/pemlin.sim.$$bench/spec/table.md -nt build/blocks.stamp || \
	        { echo "$$bench left no table"; exit 1; }; \
	done

# Tolerance records in runs/: pr_dc with gmin and abstol ten times lower,
# thd with reltol ten times tighter at every corner.
tolerance:
	python3 tools/tolerance_run.py pr_dc --options "gmin=1e-19 abstol=1e-19"
	for corner in tt slow fast; do \
	    python3 tools/tolerance_run.py thd --corner $$corner --deck-options "reltol=1e-4" || exit 1; \
	done

# Block benches and thd at the crossings of the supply, temperature and
# process ranges, recorded in runs/crossings.txt.
crossings:
	tools/crossings.sh

# THD at 5 Hz over 10 mismatch samples at fast, recorded in runs/. A missed
# sample is recorded too, so the exit status of signoff sim is kept in the file.
mismatch: gds
	@mkdir -p runs; { echo "== signoff sim tools/mismatch.toml thd --corner fast --samples 10"; \
	    signoff sim tools/mismatch.toml thd --corner fast --samples 10 -j 4; echo "exit $$?"; \
	    echo "== thd_db of each sample, from its post.log"; \
	    for sample in 1 2 3 4 5 6 7 8 9 10; do \
	        echo "sample $$sample: $$(grep -h thd_db build/signoff/pemlin_mismatch.sim.thd/spec/thd/fast_sample_$$sample/post.log 2>/dev/null || echo no value)"; \
	    done; } > runs/thd_mismatch_fast.txt 2>&1; cat runs/thd_mismatch_fast.txt

# CMRR over 30 samples at tt on the schematic with capacitor mismatch off, against
# the same run with it on, recorded in runs/.
caps_matched:
	tools/caps_matched.sh

# Regenerate the capacitor array.
caps:
	python3 tools/make_caps.py
