PYTHON_VENV := build/venv
PY := $(PYTHON_VENV)/bin/python
CORNER ?= tt

.PHONY: all venv loop loop-behavioural unit signoff test plots clean

all: loop

$(PY):
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON_VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt

venv: $(PY)

# transistor loop at one corner, with its lock plot
loop: $(PY)
	$(PY) benches/loop.py --corner $(CORNER)
	$(PY) benches/plot_lock.py build/dev/loop/$(CORNER)/loop.npz doc/plots/lock_$(CORNER).png

loop-behavioural: $(PY)
	$(PY) benches/loop.py --corner $(CORNER) --behavioural

unit: $(PY)
	$(PY) -m pytest -q tests

signoff: $(PY)
	signoff run signoff/dawrim.toml

test: unit signoff

clean:
	rm -rf build
include rtl/ebrm.mk
