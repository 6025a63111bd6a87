PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= tt
KIT_CELLS := build/kit/asap7sc7p5t_28_L.sp build/kit/asap7sc7p5t_28_L_cdl.sp
export TMPDIR := /tmp

.PHONY: all venv kit loop pytest signoff pending test clean

all: venv kit cosim flow

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the kit netlist names devices M and gives w, which the OSDI BSIM-CMG model rejects
kit: $(KIT_CELLS)
build/kit/%.sp: $(PDK_ROOT)/asap7/netlist/%.sp
	mkdir -p $(@D)
	sed -E 's/^M/NM/; s/ W=[^ ]+//' $< > $@

# the loop deck takes the plain cdl view, since the extracted view's femtofarad networks stall newton
build/kit/%_cdl.sp: $(PDK_ROOT)/asap7/netlist/%.cdl
	mkdir -p $(@D)
	sed -E 's/^M/NM/; s/ w=[^ ]+//I' $< > $@

include mk/logic.mk

loop: all
	signoff sim signoff/wootick.toml loop --corner $(CORNER)

MODE ?= div8

# the committed cold-start plot is the divide-by-8 run
.PHONY: model
model: venv
	$(PY) -m wootick.logic_bench --model $(MODE) --out build/model/$(MODE)
	$(PY) doc/plot_cold_start.py build/model/$(MODE)/cold_start_$(MODE).csv \
		$(if $(filter div8,$(MODE)),doc/cold_start.png,build/model/cold_start_$(MODE).png)

# the committed phase-noise plot is the slow corner's
.PHONY: jitter crossings wire2x
# signoff sim exits 1 when a row is missed and 2 when a run fails; the profile is read either way
jitter: all
	signoff sim signoff/wootick.toml model --corner $(CORNER) -j 1 --out build/jitter/$(CORNER); test $$? -le 1
	$(PY) -m wootick.jitter build/jitter/$(CORNER)/spec/model/$(CORNER)/phase_noise.csv \
		--plot $(if $(filter ss,$(CORNER)),doc/phase_noise.png,build/jitter/phase_noise_$(CORNER).png)

JOBS ?= 6

# the tuning curves of the last signoff run's osc bench
.PHONY: tuning
tuning: venv
	$(PY) doc/plot_tuning.py $(foreach corner,tt ss ff,build/signoff/wootick/spec/osc/$(corner)) doc/tuning.png


# the routed logic drawn from the flow's GDS, with the klayout module of PYTHON_EXE
.PHONY: layout record datasheet
layout: flow
	$(PYTHON_EXE) doc/plot_layout.py build/flow doc/logic_layout.png

# record copies the values and table of the last whole make signoff into doc/record
record: venv
	$(PY) -m wootick.datasheet record

datasheet: venv
	$(PY) -m wootick.datasheet build

crossings: all
	$(PY) -m wootick.sweep crossings --out build/crossings --jobs $(JOBS)

wire2x: all
	$(PY) -m wootick.sweep wire2x --out build/wire2x --jobs $(JOBS)

# the transistor loop at divide by 6 and 10 at every corner, and at divide by 8 across a unit switching point
.PHONY: modes
modes: all
	$(PY) -m wootick.sweep modes --out build/modes --jobs $(JOBS)

pytest: venv
	$(PY) -m pytest -q tests

signoff: all
	signoff run signoff/wootick.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: all pytest signoff pending

clean:
	rm -rf build spec
