# Fabric clock ADPLL: main job, tests, block benches and recorded sweeps.
# signoff (the project's sign-off tool) must be on PATH; only its last line SIGNOFF PASS is signed off.

SIGNOFF  ?= signoff
CONFIG   := signoff/adpll.toml
JOBS     ?= $(shell nproc)
PYTHON   ?= python3
CORNER   ?= tt
export PYTHONPATH := $(CURDIR)/model

SEEDS    ?= 5 17 29
NOTES     = build/loop-$(CORNER).notes

.PHONY: all loop loop-seeds crossings test pytest signoff rtl bench-% div-ratio logic-calibration plots dco-plot lock-plot phase-noise-plot clean

# MAIN JOB: the locked loop at the typical corner, as the sign-off run runs it
all: rtl loop

# signoff keeps a command bench's output until the bench ends, so the loop bench also appends
# its notes to $(NOTES), which is followed here while it runs.
loop:
	@mkdir -p build && : > $(NOTES)
	@ADPLL_NOTES=$(CURDIR)/$(NOTES) $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) & run=$$!; \
	  tail -n +1 -f --pid=$$run $(NOTES) >&2 & \
	  wait $$run; status=$$?; wait; exit $$status

# RECORDED SWEEPS: the loop bench at tt at further mismatch seeds (signoff's own runs keep 11)
loop-seeds:
	@mkdir -p build/loop-seeds
	@for seed in $(SEEDS); do \
	  echo "loop bench at tt, seed $$seed"; \
	  ADPLL_SEED=$$seed $(MAKE) --no-print-directory loop CORNER=tt > build/loop-seeds/seed$$seed.txt 2>&1; \
	  echo "exit $$?"; grep -E "^ *(locked|locked_settling|lock_cycle|phase_cycle|final_deviation_tc|tdc_gain|tdc_error_tc|model_error_pct|count_ok|sign_ok|start_ok|start_error_tc|wall_minutes) " \
	    build/loop-seeds/seed$$seed.txt || true; \
	done

# RECORDED SWEEPS: the block benches at the specification's crossings of process, supply and
# temperature: slow silicon at -40 C, and fast silicon at 125 C and 1.71 V. Each run's output
# is in build/crossings; a bench that fails is recorded, and the sweep goes on.
CROSSING_BENCHES ?= dco div count
crossings:
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  for case in "slow temp=-40" "fast temp=125 vdd=1.71"; do \
	    set -- $$case; corner=$$1; shift; at=""; name=$$bench-$$corner; \
	    for point in $$@; do at="$$at --at $$point"; name=$$name-$${point%%=*}$${point#*=}; done; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner $$at --out build/crossings/$$name > build/crossings/$$name.txt 2>&1; \
	    echo "$$name: exit $$?"; \
	  done; \
	done

# TESTS: measurements and logic, then the whole sign-off run
# The test command: pytest beside the whole sign-off run, both started at once (pytest's 6
# minutes, mostly one synthesis and OpenSTA run, would otherwise come before the run's hour);
# pytest's report is printed when both have ended, and the command fails if either fails.
test:
	@mkdir -p build
	@$(PYTHON) -m pytest > build/pytest.log 2>&1 & tests=$$!; \
	  $(SIGNOFF) run $(CONFIG) -j $(JOBS); run=$$?; \
	  wait $$tests; passed=$$?; \
	  echo "pytest (exit $$passed):"; cat build/pytest.log; \
	  echo "pytest exit $$passed, signoff run exit $$run"; \
	  test $$passed -eq 0 && test $$run -eq 0

pytest:
	$(PYTHON) -m pytest

signoff:
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

rtl:
	$(MAKE) -C rtl

# BLOCK BENCHES: make bench-dco CORNER=slow
bench-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

# DIVIDE-RATIO CHECK: the div bench at tt over two of its releases (N = 20 and 15, every N bit
# set in one of them), at a 2 GHz clock (1.1 times the DCO's top at tt is 2.0 GHz) without
# measuring the DCO's range, as the div_ratio fault's command
div-ratio:
	DIV_RATIOS="20 15" DIV_CLOCK_GHZ=2.0 $(SIGNOFF) sim $(CONFIG) div --corner tt

# LOGIC CALIBRATION CHECK: the logic bench's cold start at tt and its case with a stage 30 % slow,
# failing on any miss, as the balanced_mean fault's command
logic-calibration:
	LOGIC_CASES=cold_start_n20_tt,stage_30pct_slow $(PYTHON) benches/logic.py --strict

# PLOTS (committed PNGs; generated here)
plots: dco-plot lock-plot phase-noise-plot

dco-plot:
	$(SIGNOFF) sim $(CONFIG) dco --corner tt,slow,fast
	$(PYTHON) -m adpll.tuning plot docs/plots/dco_tuning.png \
	  build/signoff/adpll.sim.dco/spec/dco/tt/tuning.csv \
	  build/signoff/adpll.sim.dco/spec/dco/slow/tuning.csv \
	  build/signoff/adpll.sim.dco/spec/dco/fast/tuning.csv

# LOCK_RUN names a loop bench run folder at tt to draw from (the sign-off run's, for example)
# instead of running the bench again
LOCK_RUN ?=
lock-plot:
	@if [ -z "$(LOCK_RUN)" ]; then $(SIGNOFF) sim $(CONFIG) loop --corner tt; fi
	$(PYTHON) -m adpll.loopbench plot docs/plots/lock_tt.png --run $(or $(LOCK_RUN),build/signoff/adpll.sim.loop/spec/loop/tt) \
	  --title "Settling run at tt, seed 11, revision $(shell git rev-parse --short HEAD) (make lock-plot)"

# phase noise by source at 1.0 GHz from the model bench at tt (the model, fed by that run's block
# measurements on the schematic with the kit's mismatch at seed 11)
# signoff sim exits non-zero while the model bench's relock row is not built; the plot reads
# the bench's model.json, which the bench writes only when its model has run, and the folder is
# emptied at each run's start
phase-noise-plot:
	rm -f build/signoff/adpll.sim.model/spec/model/tt/model.json
	-$(SIGNOFF) sim $(CONFIG) model --corner tt
	$(PYTHON) -m adpll.modelbench plot build/signoff/adpll.sim.model/spec/model/tt/model.json docs/plots/phase_noise_tt.png \
	  --title "Phase noise by source at 1.0 GHz, tt, seed 11: the model fed by the model bench's schematic runs (make phase-noise-plot, revision $(shell git rev-parse --short HEAD))"

clean:
	rm -rf build
