# ---------------------------------------------------------------------------
# Makefile   Build, test and sign off the BOHQA cells
# ---------------------------------------------------------------------------

PYTHON ?= .venv/bin/python
KITS   := sky130
PARAMS_sky130 := tests/cases/qa_pair_sky130.json

.PHONY: all netlists layouts test pytest signoff clean

# ---------------------------------------------------------------- build
all: netlists layouts

netlists:
	$(foreach kit,$(KITS),$(PYTHON) -m bohqa netlist --kit $(kit) --params $(PARAMS_$(kit)) --out build/$(kit) &&) true

layouts:
	$(foreach kit,$(KITS),$(PYTHON) -m bohqa layout --kit $(kit) --params $(PARAMS_$(kit)) --out build/$(kit) &&) true

# ---------------------------------------------------------------- checks
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: $(addprefix signoff-,$(KITS))

# Each run's output is held back until it ends, so parallel runs do not interleave.
signoff-%: all
	@mkdir -p build/logs; start=$$(date +%s); \
	signoff run signoff/qavga_$*.toml > build/logs/signoff_$*.txt 2>&1; status=$$?; \
	cat build/logs/signoff_$*.txt; \
	echo "signoff qavga_$*: $$(( $$(date +%s) - start )) s wall, exit $$status"; \
	exit $$status

clean:
	rm -rf build
