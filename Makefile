PYTHON := .venv/bin/python
CONFIG := signoff/cuyclock.toml
CORNER ?= tt

.PHONY: venv sim test signoff lock clean

venv: .venv/stamp

.venv/stamp: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

sim: venv
	signoff sim $(CONFIG) loop --corner $(CORNER)

osc: venv
	signoff sim $(CONFIG) osc --corner $(CORNER)

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
