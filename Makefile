# Fabric clock ADPLL: main job, tests, block benches and recorded sweeps.
# signoff (the project's sign-off tool) must be on PATH; only its last line SIGNOFF PASS is signed off.

SIGNOFF  ?= signoff
CONFIG   := signoff/adpll.toml
JOBS     ?= $(shell nproc)
PYTHON   ?= python3
CORNER   ?= tt
export PYTHONPATH := $(CURDIR)/model

.PHONY: all loop test pytest signoff rtl bench-% div-ratio plots dco-plot lock-plot clean

# MAIN JOB: the locked loop at the typical corner
all: rtl loop

loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# TESTS: measurements and logic, then the whole sign-off run
test: pytest signoff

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
# set in one of them), as the div_ratio fault's command
div-ratio:
	DIV_RATIOS="20 15" $(SIGNOFF) sim $(CONFIG) div --corner tt

# PLOTS (committed PNGs; generated here)
plots: dco-plot lock-plot

dco-plot:
	$(SIGNOFF) sim $(CONFIG) dco --corner tt,slow,fast
	$(PYTHON) -m adpll.tuning plot docs/plots/dco_tuning.png \
	  build/signoff/adpll.sim.dco/spec/dco/tt/tuning.csv \
	  build/signoff/adpll.sim.dco/spec/dco/slow/tuning.csv \
	  build/signoff/adpll.sim.dco/spec/dco/fast/tuning.csv

lock-plot:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) -m adpll.loopbench plot docs/plots/lock_tt.png --run build/signoff/adpll.sim.loop/spec/loop/tt \
	  --title "Settling run at tt, seed 11: schematic TDC and logic, fitted DCO and divider (make lock-plot)"

clean:
	rm -rf build
