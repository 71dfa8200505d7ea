# pemlin: benches, tests and sign-off

CONFIG := signoff/pemlin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The layout script needs the klayout module, which the kit's Python has.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
GDS := build/layout/pemlin.gds
CHANNEL_BENCHES := ac thd noise cmrr power record powerup loop release cm_recovery thd_ref fhp_match
BLOCK_BENCHES := pr_dc pr_rest pr_dynamic ota_dc cmfb_range

.PHONY: test pytest gds layout layout_plot signoff typical corners blocks model records tolerance caps crossings mismatch \
	caps_matched datasheet_runs thd_points datasheet chop_long

# What CI runs: product tests, the layout, then every configuration in signoff/,
# one after another, each into its own log. signoff already runs as many
# simulations as there are cores; side by side, the configurations shared them
# three ways and the long tone records ran past their time-outs.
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
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 || status=1; \
	done; \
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

# Every channel bench at the slow and fast corners, then the results table.
corners:
	@mkdir -p build; touch build/corners.stamp; \
	for corner in slow fast; do \
	    for bench in $(CHANNEL_BENCHES); do \
	        signoff sim $(CONFIG) $$bench --corner $$corner --out build/corners_$$corner.$$bench >/dev/null; \
	        test build/corners_$$corner.$$bench/spec/table.md -nt build/corners.stamp || \
	            { echo "$$bench at $$corner left no table"; exit 1; }; \
	    done; \
	done; \
	head -2 build/corners_slow.ac/spec/table.md; \
	for corner in slow fast; do \
	    for bench in $(CHANNEL_BENCHES); do \
	        tail -n +3 build/corners_$$corner.$$bench/spec/table.md; \
	    done; \
	done

# The model bench at every corner (block runs, fit, the model's figures and its
# comparisons), side by side, recorded in runs/model_CORNER.txt.
model: gds
	@mkdir -p runs; \
	for corner in tt slow fast; do \
	    { echo "== signoff sim $(CONFIG) model --corner $$corner"; \
	      signoff sim $(CONFIG) model --corner $$corner --out build/model_$$corner; echo "exit $$?"; \
	      echo "== printed by pemlin.model_bench"; cat build/model_$$corner/spec/model/$$corner/command.log; \
	    } > runs/model_$$corner.txt 2>&1 & \
	done; wait; cat runs/model_tt.txt runs/model_slow.txt runs/model_fast.txt

# The model's long records at every corner (THD and SINAD against amplitude,
# offset-step recovery, baseline under one-sided pulses), recorded in runs/.
records: gds
	@mkdir -p runs; \
	for corner in tt slow fast; do \
	    { echo "== signoff sim tools/records.toml records --corner $$corner"; \
	      signoff sim tools/records.toml records --corner $$corner --out build/records_$$corner; echo "exit $$?"; \
	      echo "== records.txt"; cat build/records_$$corner/spec/records/$$corner/records.txt; \
	    } > runs/records_$$corner.txt 2>&1 & \
	done; wait; \
	{ echo "# written by make records from the model at each corner"; \
	  head -1 build/records_tt/spec/records/tt/records.csv; \
	  for corner in tt slow fast; do tail -n +2 build/records_$$corner/spec/records/$$corner/records.csv; done; \
	} > runs/thd_amplitude_model.csv; cat runs/records_tt.txt runs/records_slow.txt runs/records_fast.txt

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

# THD at 5 Hz over 10 mismatch samples at fast, and the high-pass corner at
# code 4 over 10 samples at tt, recorded in runs/. A missed sample is recorded
# too, so the exit status of signoff sim is kept in the file.
mismatch: gds
	@mkdir -p runs; { echo "== signoff sim tools/mismatch.toml thd --corner fast --samples 10"; \
	    signoff sim tools/mismatch.toml thd --corner fast --samples 10 -j 4; echo "exit $$?"; \
	    echo "== thd_db of each sample, from its post.log"; \
	    for sample in 1 2 3 4 5 6 7 8 9 10; do \
	        echo "sample $$sample: $$(grep -h thd_db build/signoff/pemlin_mismatch.sim.thd/spec/thd/fast_sample_$$sample/post.log 2>/dev/null || echo no value)"; \
	    done; } > runs/thd_mismatch_fast.txt 2>&1; cat runs/thd_mismatch_fast.txt
	@{ echo "== signoff sim tools/mismatch.toml ac --corner tt --samples 10"; \
	    signoff sim tools/mismatch.toml ac --corner tt --samples 10 -j 4; echo "exit $$?"; \
	} > runs/fhp_mismatch_tt.txt 2>&1; cat runs/fhp_mismatch_tt.txt

# CMRR over 30 samples at tt on the schematic with capacitor mismatch off, against
# the same run with it on, recorded in runs/.
caps_matched:
	tools/caps_matched.sh

# Runs behind the datasheet's plots at tt, slow and fast: ac, fhp_code, noise,
# noise_density and cm_recovery, into build/datasheet/, figures in runs/datasheet_runs.txt.
datasheet_runs: gds
	python3 tools/datasheet_runs.py curves

# THD at 5 Hz against output amplitude from thd_ref at four amplitudes and three
# corners, into runs/thd_amplitude_transistor.csv and .txt; several minutes.
thd_points: gds
	python3 tools/datasheet_runs.py thd

# The datasheet's plots in doc/plots/ from build/datasheet/ and runs/; make
# datasheet_runs and make records write what it reads.
datasheet:
	python3 tools/datasheet.py

# Regenerate the capacitor array.
caps:
	python3 tools/make_caps.py

# pemlin_chop's long records at tt, side by side: the 10 Hz tone over one whole
# period and one whole 5 Hz period at 1 Vpp, recorded in runs/chop_long_tt.txt.
# Each takes one to two hours.
chop_long:
	@mkdir -p runs build; \
	for bench in record_long thd_long; do \
	    { echo "== signoff sim tools/chop_long.toml $$bench --corner tt --samples 0"; \
	      signoff sim tools/chop_long.toml $$bench --corner tt --samples 0; echo "exit $$?"; \
	    } > build/chop_long.$$bench.txt 2>&1 & \
	done; wait; cat build/chop_long.record_long.txt build/chop_long.thd_long.txt > runs/chop_long_tt.txt; \
	cat runs/chop_long_tt.txt
