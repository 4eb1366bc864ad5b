# Hacsa 128x8 SRAM macro on SKY130

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
GENERATED := circuits/hacsa_macro.sp circuits/hacsa_column.sp circuits/hacsa_row_decoder.sp circuits/hacsa_array_load.sp \
	benches/function.sp benches/function_plan.json benches/access.sp benches/power.sp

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

test: check-generated unit
	@status=0; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build spec
