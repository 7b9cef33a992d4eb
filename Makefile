# ---------------------------------------------------------------------------
# Makefile   Build, test and sign off the BOHQA cells
# ---------------------------------------------------------------------------

VENV   := .venv/bin/python
PYTHON ?= $(VENV)
KITS   := sky130 sg13g2
PARAMS_sky130 := tests/cases/qa_pair_sky130.json
PARAMS_sg13g2 := tests/cases/qa_pair_sg13g2.json
# Sizes that once failed a check, kept as cells of each kit's sign-off
SIZES_sky130  := tests/cases/sizes_sky130.json
SIZES_sg13g2  := tests/cases/sizes_sg13g2.json

SOURCES := $(shell find bohqa -name '*.py')
# Corner names are read from the locked limits, so the two cannot drift apart
corners = $(or $(shell python3 -c 'import sys, tomllib; print(*(entry["name"] for entry in tomllib.load(open(sys.argv[1], "rb")).get("corner", [])))' signoff/qavga_$(1).limits.toml),$(error no corner read from signoff/qavga_$(1).limits.toml))

# Table runs go in parallel by worker count, one ngspice thread each
TABLE_WORKERS ?= 8
TABLE_FILES = $(foreach kit,$(KITS),$(foreach corner,$(call corners,$(kit)),build/$(kit)/tables/$(corner)/device.csv))

# The QA model is checked against a slice array at these corners
QA_CORNERS = tt ss_cold ff_hot
QA_FILES = $(foreach kit,$(KITS),$(foreach corner,$(QA_CORNERS),build/$(kit)/qamodel/$(corner).csv))

# Misses that the sizing and path-check gates expect
MISSES ?= tests/cases/misses.csv

# The project's interpreter is installed on first use, unless PYTHON names another
INSTALLED := $(if $(filter $(VENV),$(PYTHON)),.venv/installed)

.PHONY: all layouts tables sizing pathcheck qamodel ladder test pytest structure signoff characterise clean

# ---------------------------------------------------------------- build
all: layouts tables sizing

layouts: $(foreach kit,$(KITS),build/$(kit)/built)

.SECONDEXPANSION:
build/%/built: $(SOURCES) $$(PARAMS_$$*) $$(SIZES_$$*) | $(INSTALLED)
	$(foreach params,$(PARAMS_$*) $(SIZES_$*),$(PYTHON) -m bohqa netlist --kit $* --params $(params) --out build/$* &&) true
	$(foreach params,$(PARAMS_$*) $(SIZES_$*),$(PYTHON) -m bohqa layout --kit $* --params $(params) --out build/$* &&) true
	touch $@

# ---------------------------------------------------------------- tables
tables: | $(INSTALLED)
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j $(TABLE_WORKERS) $(TABLE_FILES); status=$$?; \
	echo "tables: $$(( $$(date +%s) - start )) s wall on $(TABLE_WORKERS) workers, exit $$status"; \
	exit $$status

define table_rule
build/$(1)/tables/$(2)/device.csv: $$(SOURCES) signoff/qavga_$(1).limits.toml | $$(INSTALLED)
	$$(PYTHON) -m bohqa tables --kit $(1) --corner $(2) --out build/$(1)/tables
endef
$(foreach kit,$(KITS),$(foreach corner,$(call corners,$(kit)),$(eval $(call table_rule,$(kit),$(corner)))))

# ---------------------------------------------------------------- qa model
qamodel: tables
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j $(TABLE_WORKERS) $(QA_FILES); status=$$?; \
	echo "qamodel: $$(( $$(date +%s) - start )) s wall on $(TABLE_WORKERS) workers, exit $$status"; \
	exit $$status

define qa_rule
build/$(1)/qamodel/$(2).csv: build/$(1)/tables/$(2)/device.csv $$(SOURCES) | $$(INSTALLED)
	$$(PYTHON) -m bohqa qamodel --kit $(1) --corner $(2) --tables build/$(1)/tables --out build/$(1)/qamodel
endef
$(foreach kit,$(KITS),$(foreach corner,$(QA_CORNERS),$(eval $(call qa_rule,$(kit),$(corner)))))

# ---------------------------------------------------------------- sizing
# A refusal passes only when it is the one listed in MISSES
sizing: $(addprefix sizing-,$(KITS))

sizing-%: tables | $(INSTALLED)
	@start=$$(date +%s); \
	$(PYTHON) -m bohqa size --kit $* --out build/$*/sizing.json --misses $(MISSES); status=$$?; \
	echo "size $*: $$(( $$(date +%s) - start )) s wall, exit $$status"; \
	exit $$status

# ---------------------------------------------------------------- schematic check
# A refused kit is checked on its best design, and its misses must be exactly the listed ones
pathcheck: $(addprefix pathcheck-,$(KITS))

pathcheck-%: sizing-% | $(INSTALLED)
	@start=$$(date +%s); sizing=build/$*/sizing.json; \
	[ -f $$sizing ] || sizing=build/$*/sizing.refused.json; \
	$(PYTHON) -m bohqa path-check --kit $* --sizing $$sizing --out build/$*/pathcheck --misses $(MISSES); \
	status=$$?; \
	echo "path-check $*: $$(( $$(date +%s) - start )) s wall, exit $$status"; \
	exit $$status

# ---------------------------------------------------------------- ladder window
ladder: tables | $(INSTALLED)
	@$(foreach kit,$(KITS),$(PYTHON) -m bohqa ladder --kit $(kit) --tables build/$(kit)/tables &&) true

# ---------------------------------------------------------------- python
# A stamp stands for the environment, because .venv/bin/python links to a far older file
.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --editable '.[test]'
	touch $@

# ---------------------------------------------------------------- checks
test: pytest structure signoff characterise tables qamodel ladder sizing pathcheck

pytest: | $(INSTALLED)
	@start=$$(date +%s); \
	$(PYTHON) -m pytest -q; status=$$?; \
	echo "pytest: $$(( $$(date +%s) - start )) s wall, exit $$status"; \
	exit $$status

structure: layouts | $(INSTALLED)
	$(foreach kit,$(KITS),$(PYTHON) -m bohqa check-structure --kit $(kit) build/$(kit)/*.gds &&) true

signoff: $(addprefix signoff-,$(KITS))

# Each run's output is held back until it ends, so parallel runs do not interleave.
signoff-%: layouts
	@mkdir -p build/logs; start=$$(date +%s); \
	signoff run signoff/qavga_$*.toml > build/logs/signoff_$*.txt 2>&1; status=$$?; \
	cat build/logs/signoff_$*.txt; \
	echo "signoff qavga_$*: $$(( $$(date +%s) - start )) s wall, exit $$status"; \
	exit $$status

# The pair bench has no row of the specification, so signoff run leaves it out
characterise: $(addprefix characterise-,$(KITS))

characterise-%: signoff-%
	@$(foreach corner,$(call corners,$*),signoff sim signoff/qavga_$*.toml pair --corner $(corner) &&) true

clean:
	rm -rf build
