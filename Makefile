# capstrobe build and checks

PYTHON ?= python3
CONFIG ?= signoff/capstrobe.toml
CORNER ?= tt
BENCH ?= ring

.PHONY: all install test signoff sim crossings convergence ring_gain offset_split offset_steps plots lock ci clean

all: install test signoff

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Corner crossings, run outside CI
crossings:
	for bench in ring edgemux counter pfd lock pump filter empty buffer model drift loop; do \
	  signoff sim $(CONFIG) $$bench --corner ss --at temp=-40 --out build/crossings/$$bench-ss-cold || exit 1; \
	  signoff sim $(CONFIG) $$bench --corner ff --at temp=105 --at vdd=1.71 --out build/crossings/$$bench-ff-hot || exit 1; \
	done

# Loop bench at each largest step from one start a corner, run outside CI
# signoff sim exits 1 here because the bench prints step tables in place of its rows, so each
# corner's table is checked instead
STEPS ?= 20,10,5,2.5
comma = ,
CONVERGENCE = build/convergence

convergence:
	mkdir -p $(CONVERGENCE)
	pids=""; for corner in tt ss ff; do \
	  CAPSTROBE_LOOP_STEPS=$(STEPS) signoff sim $(CONFIG) loop --corner $$corner -j 1 --out $(CONVERGENCE)/$$corner \
	    > $(CONVERGENCE)/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || true; done
	for corner in tt ss ff; do \
	  table=$(CONVERGENCE)/$$corner/spec/loop/$$corner/convergence.csv; \
	  echo "corner $$corner"; cat $$table || exit 1; \
	  test $$(wc -l < $$table) -eq $$(( $(words $(subst $(comma), ,$(STEPS))) + 1 )) \
	    || { echo "corner $$corner: a step's run failed, see $(CONVERGENCE)/$$corner.log"; exit 1; }; \
	done

# Ring gain at the lock points of N = 4 and 8 over temperature, run outside CI
# The ss rows at -40 C are the ss_cold crossing, and ff_hot is ff at 1.71 V. signoff sim exits 1
# here because the bench prints its table in place of the ring's rows, so each table is checked.
GAIN_TEMPS ?= -40,27,105
RING_GAIN = build/ring_gain

ring_gain:
	mkdir -p $(RING_GAIN)
	for pair in "tt tt" "ss ss" "ff ff" "ff_hot ff --at vdd=1.71"; do \
	  set -- $$pair; name=$$1; shift; \
	  CAPSTROBE_RING_GAIN=$(GAIN_TEMPS) signoff sim $(CONFIG) ring --corner $$* --out $(RING_GAIN)/$$name \
	    > $(RING_GAIN)/$$name.log 2>&1 & \
	  if [ $$name = ss ] || [ $$name = ff_hot ]; then wait; fi; \
	done
	echo "corner,temp_c,divide,band,searched,band_at_27c,ctrl_v,gain_per_v" > $(RING_GAIN)/ring_gain.csv
	for name in tt ss ff ff_hot; do \
	  table=$$(ls $(RING_GAIN)/$$name/spec/ring/*/ring_gain.csv 2>/dev/null | head -1); \
	  test -n "$$table" || { echo "$$name: no table, see $(RING_GAIN)/$$name.log"; exit 1; }; \
	  echo "$$name"; cat $$table; \
	  grep -v '^#' $$table | sed "s/^/$$name,/" >> $(RING_GAIN)/ring_gain.csv; \
	done

# Offset bench's samples with mismatch in one block at a time, the whole, and the pump switches'
# two parts, run outside CI
# signoff sim exits 1 on an unmet sigma row, so the table checks that every sample has a figure.
SAMPLES ?= 20
SPLIT = build/offset_split
SPLIT_BLOCKS = whole mux detector_inputs detector_core pump_switches pump_sources filter rest pump_drive \
  pump_steering

offset_split:
	mkdir -p $(SPLIT)/$(CORNER)
	for block in $(SPLIT_BLOCKS); do \
	  echo "block $$block"; \
	  CAPSTROBE_OFFSET_BLOCK=$$block signoff sim $(CONFIG) offset --corner $(CORNER) --samples $(SAMPLES) -j 2 \
	    --out $(SPLIT)/$(CORNER)/$$block > $(SPLIT)/$(CORNER)/$$block.log 2>&1 || true; \
	done
	$(PYTHON) -m capstrobe.offset split $(SPLIT)/$(CORNER) $(CORNER) $(SAMPLES)

# Offset bench's nominal figures at each largest step, two at a time, run outside CI
OFFSET_STEPS ?= 20 10 5 2.5
OFFSET_CORNER ?= ss
OFFSET_STEP_RUNS = build/offset_steps/$(OFFSET_CORNER)

offset_steps:
	mkdir -p $(OFFSET_STEP_RUNS)
	printf '%s\n' $(OFFSET_STEPS) | xargs -P 2 -I {} sh -c \
	  'CAPSTROBE_OFFSET_STEP={} signoff sim $(CONFIG) offset --corner $(OFFSET_CORNER) --samples 0 -j 1 \
	    --out $(OFFSET_STEP_RUNS)/{} > $(OFFSET_STEP_RUNS)/{}.log 2>&1 || true'
	$(PYTHON) -m capstrobe.offset steps $(OFFSET_STEP_RUNS)

# Redraw the committed plots from the last sign-off run
RUNS = build/signoff/capstrobe/spec

plots:
	$(PYTHON) -m capstrobe.plot_bands $(RUNS)/ring/tt/band_curves.csv $(RUNS)/ring/ss/band_curves.csv $(RUNS)/ring/ff/band_curves.csv
	$(PYTHON) -m capstrobe.plot_lock $(RUNS)/loop/tt

lock:
	signoff lock

ci:
	bash .ci/run

clean:
	rm -rf build .pytest_cache
