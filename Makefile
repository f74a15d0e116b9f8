PYTHON := .venv/bin/python
CONFIG := signoff/cuyclock.toml
CORNER ?= tt

.PHONY: venv sim osc model gate spur loop loop-measure logic lint netlists drawings duty duty-closed plots test signoff lock clean \
	crossings crossings-duty wire2 wire2-duty study-tables

venv: .venv/stamp

.venv/stamp: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# the model bench: block decks, the fitted model and the RTL's cold starts (3 to 5 minutes of CPU)
sim: venv
	signoff sim $(CONFIG) model --corner $(CORNER)

osc: venv
	signoff sim $(CONFIG) osc --corner $(CORNER)

model: venv
	signoff sim $(CONFIG) model --corner $(CORNER)

# the spur bench, whose row is judged at ss (about 4 minutes of CPU)
spur: venv
	signoff sim $(CONFIG) spur --corner $(CORNER)

logic: venv
	signoff sim $(CONFIG) logic --corner tt

# the gate bench's eight windows, about 4 minutes of CPU a corner on two cores
gate: venv
	signoff sim $(CONFIG) gate --corner $(CORNER)

lint:
	verilator --lint-only -Wall --top-module cuyclock_ctrl rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv; synth -top cuyclock_ctrl; check -assert"

# leaf cells' netlists from their xschem schematics, and their drawings for the documents
netlists: venv
	$(PYTHON) -m cuyclock.schematics netlists

drawings: venv
	$(PYTHON) -m cuyclock.schematics drawings

# the loop bench at one corner, as CI runs it (about 15 minutes of CPU at tt)
loop: venv
	signoff sim $(CONFIG) loop --corner $(CORNER) --out build/loop-$(CORNER)

# the loop bench's measurements again, on the waveforms of a finished loop run
loop-measure: venv
	$(PYTHON) benches/loop.py --measure build/loop-$(CORNER)/spec/loop/$(CORNER)

# studies outside CI: each run keeps its own folder, and a bench that fails at a corner is tabulated
# as a run without figures instead of stopping the rest
CROSSINGS := ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSSING_BENCHES := osc pump divider outpath
WIRE_CORNERS := tt ss ff
WIRE_BENCHES ?= osc model spur duty gate
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach name,$(CROSSING_BENCHES),build/crossings/$(corner)-$(name).done))
WIRE_RUNS := $(foreach corner,$(WIRE_CORNERS) $(WIRE_CORNERS:=_wire2),$(foreach name,$(WIRE_BENCHES),build/wire2/$(corner)-$(name).done))

# each block's shortest bench at the four crossings, about 70 minutes of CPU
crossings: $(CROSSING_RUNS)
	$(PYTHON) -m cuyclock.study crossings build/crossings --corners "$(CROSSINGS)" --benches "$(CROSSING_BENCHES)"

# range, bandwidth, spur, duty and minimum-phase benches at 1x and 2x cwire_fast
wire2: $(WIRE_RUNS)
	$(PYTHON) doc/plots.py --wire2 build/wire2
	$(PYTHON) -m cuyclock.study wire2 build/wire2 --corners "$(WIRE_CORNERS)" --benches "$(WIRE_BENCHES)"

# the duty bench at the two crossings that bound the detector's time constant and the comparator's speed, and
# at 1x and 2x cwire_fast, each in its own section of the study's document (15 to 25 minutes of CPU a run)
DUTY_CROSSINGS := ss_cold ff_hot_low
DUTY_CROSSING_RUNS := $(foreach corner,$(DUTY_CROSSINGS),build/crossings/$(corner)-duty.done)
DUTY_WIRE_RUNS := $(foreach corner,$(WIRE_CORNERS) $(WIRE_CORNERS:=_wire2),build/wire2/$(corner)-duty.done)

crossings-duty: $(DUTY_CROSSING_RUNS)
	$(PYTHON) -m cuyclock.study crossings build/crossings --corners "$(DUTY_CROSSINGS)" --benches duty --section duty

wire2-duty: $(DUTY_WIRE_RUNS)
	$(PYTHON) -m cuyclock.study wire2 build/wire2 --corners "$(WIRE_CORNERS)" --benches duty --section duty

# the study tables and the tuning plot again from the runs already in build/; every step runs, and a
# step that fails fails the target
study-tables: venv
	status=0; \
	$(PYTHON) doc/plots.py --wire2 build/wire2 || status=1; \
	$(PYTHON) -m cuyclock.study crossings build/crossings --corners "$(CROSSINGS)" --benches "$(CROSSING_BENCHES)" || status=1; \
	$(PYTHON) -m cuyclock.study wire2 build/wire2 --corners "$(WIRE_CORNERS)" --benches "$(WIRE_BENCHES)" || status=1; \
	exit $$status

build/crossings/%.done: | .venv/stamp
	mkdir -p $(@D)
	-signoff sim study/crossings.toml $(lastword $(subst -, ,$*)) --corner $(firstword $(subst -, ,$*)) \
		--out $(basename $@) > $(basename $@).log 2>&1
	touch $@

build/wire2/%.done: | .venv/stamp
	mkdir -p $(@D)
	-signoff sim study/wire2.toml $(lastword $(subst -, ,$*)) --corner $(firstword $(subst -, ,$*)) \
		--out $(basename $@) > $(basename $@).log 2>&1
	touch $@

# the duty bench at one corner (15 to 25 minutes of CPU), and the closed transistor trim, outside CI for its
# CPU time
duty: venv
	signoff sim $(CONFIG) duty --corner $(CORNER) --out build/duty-$(CORNER)

duty-closed: venv
	signoff sim study/duty.toml duty_closed --corner tt --out build/duty-closed

# plots for the documents, from the last sign-off and a loop run at tt
plots: venv
	$(PYTHON) doc/plots.py --signoff build/signoff/cuyclock --loop build/loop-tt/spec/loop/tt

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
