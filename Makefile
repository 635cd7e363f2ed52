# nenwakefilter

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
CONFIG := signoff/nenwakefilter.toml
BENCH ?= trim
CORNER ?= tt
JOBS ?= 5
GDS := build/gds/ccii.gds build/gds/ccii_half.gds
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHON_EXE

.PHONY: setup trim trim-yield test bench signoff crossings datasheet thd-sweep model-record gds extract rules layout-png model pending clean

$(VENV)/.done: pyproject.toml
	@$(PYTHON) -c 'import ensurepip, venv' 2>/dev/null || { \
		echo "setup: installing python3-venv"; \
		apt-get update -q && apt-get install -y -q python3-venv; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e '.[test,datasheet]'
	touch $@

setup: $(VENV)/.done

# main job: untrimmed f0, picked code, trimmed f0, Q and gain at each process corner
trim: setup extract
	python -m nenwakefilter.procedure --jobs $(JOBS)

# trim yield over the passive spread and the ratio table of the code rule, outside CI
trim-yield: setup extract
	python -m nenwakefilter.trimyield --jobs $(JOBS)

test: setup
	python -m pytest

bench: setup gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup gds
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; signoff run $$config || exit $$?; done

# run the crossing corners, outside CI
crossings: setup gds
	python -m nenwakefilter.crossings

# datasheet curves from a named run, outside CI
datasheet: setup gds
	python -m nenwakefilter.datasheet curves $(if $(RUN),--run $(RUN)) \
		$(if $(MODEL),--model $(MODEL) --model-code $(MODEL_CODE)) $(if $(MODEL_RUN),--model-run $(MODEL_RUN))

# model response at every code and at 0, 27 and 70 C, outside CI
model-record: setup gds
	@rm -rf build/model_record; status=0; pids=""; \
	for corner in tt slow_cold fast_hot; do \
		signoff sim $(CONFIG) model_record --corner $$corner --samples 0 -j 1 \
			--out build/model_record/$$corner > build/model_record_$$corner.log 2>&1 & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	if [ $$status -ne 0 ]; then echo "model-record: a corner failed, see build/model_record_*.log"; exit 1; fi
	python -m nenwakefilter.modelrecord write build/model_record doc/model_response.md

# THD against amplitude, too long for CI
thd-sweep: setup gds
	python -m nenwakefilter.datasheet thd $(if $(RUN),--run $(RUN))

# draw both conveyors from the kit's PCells
gds:
	$(PYTHON_EXE) layout/ccii.py
	$(PYTHON_EXE) layout/ccii_half.py

# extract the drawn conveyors for the trim procedure
extract: gds
	signoff extract signoff/ccii.toml ccii
	signoff extract signoff/ccii_half.toml ccii_half

# LU.b and wide-line spacing of the drawn conveyors
rules: gds
	@status=0; for gds in $(GDS); do $(PYTHON_EXE) layout/rules.py $$gds || status=1; done; exit $$status

# pictures of the drawn conveyors, committed with the scripts
layout-png: gds
	$(PYTHON_EXE) layout/plot.py build/gds/ccii.gds doc/ccii_layout.png
	$(PYTHON_EXE) layout/plot.py build/gds/ccii_half.gds doc/ccii_half_layout.png

# compile the Verilog-A model of the channel
model:
	mkdir -p build/model
	openvaf model/nenwakefilter.va -o build/model/nenwakefilter.osdi

pending:
	@cat signoff/pending

clean:
	rm -rf build
