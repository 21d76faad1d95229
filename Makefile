PYTHON_VENV := build/venv
PY := $(PYTHON_VENV)/bin/python
CORNER ?= tt

.PHONY: all venv loop bench wireloads crossings ring-slope tolerance unit signoff test clean

all: loop

$(PY):
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON_VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt

venv: $(PY)

# transistor loop at one corner, with its lock plot
loop: $(PY)
	$(PY) -m benches.loop --corner $(CORNER)
	$(PY) -m tools.plot_lock build/dev/loop/$(CORNER)/loop.npz doc/plots/lock_$(CORNER).png

# one bench at one corner on its own, into build/dev/BENCH/CORNER: make bench BENCH=settle CORNER=ss
BENCH ?= ring
bench: $(PY)
	$(PY) -m benches.$(BENCH) --corner $(CORNER)

# every bench at every corner with the wire loads doubled to 0.3 fF, the loop at tt alone, into
# build/batch/wireloads/; about eight hours of CPU, so about 75 minutes on eight cores. The tables
# are written whatever the runs' exit; a run at ss or ff exits 1 where its bench has a row held at
# tt alone (jitter, pump_mismatch, power), as --corner puts that row at its corner too
wireloads: $(PY)
	$(PY) -m tools.batch run wireloads; status=$$?; $(PY) -m tools.batch table wireloads; \
	$(PY) -m tools.wire_table doc/wire_loads_base.csv build/batch/wireloads > build/batch/wireloads/margins.md; \
	exit $$status

# each block's shortest bench slow and cold, fast, hot and at 0.665 V, and with the passives spread
# against the transistors (with the model bench, the filter's), into build/batch/crossings/
crossings: $(PY)
	$(PY) -m tools.batch run crossings; status=$$?; $(PY) -m tools.batch table crossings; \
	$(PY) -m tools.wire_table --crossings doc/wire_loads_base.csv build/batch/crossings > build/batch/crossings/margins.md; \
	exit $$status

# the ring's local slope at 10 mV steps over three bands a corner against the model's spline, into
# build/dev/ring_slope/CORNER; about 400 CPU seconds a corner on three workers
ring-slope: $(PY)
	for corner in tt ss ff; do $(PY) -m tools.ring_slope --corner $$corner || exit 1; done

# the loop's tolerances: a tight run over the first 60 ns, every transistor run at 1 ps and reltol 1e-4
tolerance: $(PY)
	$(PY) -m benches.loop --corner $(CORNER) --stop 60e-9 --tmax 1e-12 --options reltol=1e-4 --tag _tight
	$(PY) -m tools.compare_runs build/dev/loop/$(CORNER)/loop.npz build/dev/loop_tight/$(CORNER)/loop.npz

unit: $(PY)
	$(PY) -m pytest -q tests

# The loop, settle and cycles benches run at three corners each, nine long runs that take most of
# the sign-off's time; one job more than the machine has cores lets all nine start at once, and
# the shorter benches, run at a lower priority, fill the gaps.
signoff: $(PY)
	signoff run -j $$(( $$(nproc) + 1 )) signoff/dawrim.toml

test: unit logic-lint logic-yosys signoff

clean:
	rm -rf build
include rtl/ebrm.mk
include rtl/logic.mk
include model/model.mk
