PYTHON := .venv/bin/python
CONFIG := signoff/cuyclock.toml
CORNER ?= tt

.PHONY: venv sim osc model loop-whole logic lint plots test signoff lock clean

venv: .venv/stamp

.venv/stamp: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

sim: venv
	signoff sim $(CONFIG) loop --corner $(CORNER)

osc: venv
	signoff sim $(CONFIG) osc --corner $(CORNER)

model: venv
	signoff sim $(CONFIG) model --corner $(CORNER)

logic: venv
	signoff sim $(CONFIG) logic --corner tt

lint:
	verilator --lint-only -Wall --top-module cuyclock_ctrl rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv; synth -top cuyclock_ctrl; check -assert"

# the whole transistor deck for 1.2 us, about 100 minutes of CPU a corner
loop-whole: venv
	signoff sim $(CONFIG) loop_whole --corner $(CORNER)

# plots for the documents, from the last sign-off and a loop_whole run
plots: venv
	$(PYTHON) doc/plots.py --signoff build/signoff/cuyclock --whole build/signoff/cuyclock.sim.loop_whole/spec/loop_whole/tt/whole.raw

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
