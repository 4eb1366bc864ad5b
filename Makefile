# Hacsa 128x8 SRAM macro on SKY130

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
GENERATED := circuits/hacsa_macro.sp circuits/hacsa_column.sp circuits/hacsa_row_decoder.sp circuits/hacsa_array_load.sp \
	benches/function.sp benches/function_plan.json benches/function_50mhz.sp benches/function_50mhz_plan.json \
	benches/access.sp benches/power.sp benches/control.sp

.PHONY: all function generate check-generated unit test pending clean

all: function

function:
	$(SIGNOFF) sim signoff/hacsa.toml function --corner tt

generate:
	$(PYTHON) scripts/gen_macro.py
	$(PYTHON) scripts/gen_column.py
	$(PYTHON) scripts/gen_array_load.py
	$(PYTHON) scripts/gen_row_decoder.py
	$(PYTHON) scripts/gen_function.py
	$(PYTHON) scripts/gen_access.py
	$(PYTHON) scripts/gen_power.py
	$(PYTHON) scripts/gen_control.py

# the committed netlists and decks must be what their generators type out
check-generated:
	rm -rf build/generated && mkdir -p build/generated
	git archive HEAD $(GENERATED) | tar -x -C build/generated
	$(MAKE) --no-print-directory generate
	for file in $(GENERATED); do cmp $$file build/generated/$$file || exit 1; done

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

pending:
	@echo "signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending | sed 's/^/  /'

test: check-generated unit layout-drc
	@status=0; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build spec

# drawn periphery
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-drc layout-png

layout:
	$(KLAYOUT_PYTHON) layout/hacsa_periph.py build/gds/hacsa_periph.gds

layout-drc: layout
	$(PYTHON) scripts/drc_full.py build/gds/hacsa_periph.gds

layout-png: layout
	klayout -b -r scripts/layout_png.py -rd gds=build/gds/hacsa_periph.gds -rd png=doc/hacsa_periph_layout.png -rd width=240 -rd height=1420

# corner crossings, run outside CI
CROSSINGS_FLAGS ?=

.PHONY: crossings

crossings: layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) scripts/crossings.py $(CROSSINGS_FLAGS)

# mismatch weights of the read window's timing path, at ss, -40 C, 1.62 V, outside CI
.PHONY: window-sensitivity

# signoff sim exits 1 when a row is missed, which still leaves a whole run to rerun
window-sensitivity: layout
	$(SIGNOFF) sim signoff/hacsa.toml access --corner ss --at temp=-40 --at vdd=1.62 --samples 0 --out build/window_run -j 1; \
		status=$$?; [ $$status -le 1 ] || exit $$status
	$(PYTHON) scripts/window_sensitivity.py build/window_run/spec/access/ss_temp_-40.0_vdd_1.62 build/window_sensitivity -j 2

# supply power split by block, typical, outside CI
.PHONY: power-split

# signoff sim exits 1 when a row is missed, which still leaves a whole run to split
power-split: layout
	$(SIGNOFF) sim signoff/hacsa.toml power --corner tt --samples 0 --out build/power -j 1; \
		status=$$?; [ $$status -le 1 ] || exit $$status
	$(PYTHON) scripts/power_split.py build/power/spec/power/tt build/power_split

# read-path model's cell check, self-test controller and its flow; CI runs all three through signoff
.PHONY: model-check bist flow

model-check:
	$(PYTHON) model/read_path.py --cell-check build/model_check

bist:
	$(PYTHON) tb/run.py bench
	$(PYTHON) tb/run.py reset

flow:
	$(PYTHON) flow/run.py

# datasheet plots from a whole signoff run (DATASHEET_RUN) and fresh access and model runs, outside CI
DATASHEET_RUN ?= build/signoff/hacsa
DATASHEET_LABEL ?= signoff run in $(DATASHEET_RUN)
DATASHEET_SIM_LABEL ?= signoff sim at $(shell git rev-parse --short HEAD)
PLOT_PYTHON := build/venv/bin/python

.PHONY: datasheet

$(PLOT_PYTHON):
	python3 -m venv --system-site-packages build/venv
	build/venv/bin/pip install --quiet matplotlib

# signoff sim exits 1 when a row is missed, which still leaves the runs to draw from
datasheet: $(PLOT_PYTHON) layout
	$(SIGNOFF) sim signoff/hacsa.toml access --corner tt --samples 0 --out build/datasheet/access -j 1; \
		status=$$?; [ $$status -le 1 ] || exit $$status
	$(SIGNOFF) sim signoff/hacsa.toml model --corner fs --samples 0 --out build/datasheet/model_run -j 1; \
		status=$$?; [ $$status -le 1 ] || exit $$status
	$(PLOT_PYTHON) scripts/datasheet_plots.py --signoff-out $(DATASHEET_RUN) \
		--waves build/datasheet/access/spec/access/tt --model build/datasheet/model_run/spec/model/fs_temp_125 \
		--label "$(DATASHEET_LABEL)" --model-label "$(DATASHEET_SIM_LABEL): access at tt, model at fs, 125 C"
