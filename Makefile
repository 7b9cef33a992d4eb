# ---------------------------------------------------------------------------
# Makefile   Build, test and sign off the BOHQA cells
# ---------------------------------------------------------------------------

PYTHON ?= .venv/bin/python
KITS   := sky130 sg13g2
PARAMS_sky130 := tests/cases/qa_pair_sky130.json
PARAMS_sg13g2 := tests/cases/qa_pair_sg13g2.json
# Sizes that once failed a check, kept as cells of each kit's sign-off
SIZES_sky130  := tests/cases/sizes_sky130.json
SIZES_sg13g2  := tests/cases/sizes_sg13g2.json

SOURCES := $(shell find bohqa -name '*.py')
# Corner names are read from the locked limits, so the two cannot drift apart
corners = $(shell awk '/^\[\[/ { corner = ($$0 == "[[corner]]") } corner && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' signoff/qavga_$(1).limits.toml)

# Table runs go in parallel by worker count, one ngspice thread each
TABLE_WORKERS ?= 8
TABLE_FILES = $(foreach kit,$(KITS),$(foreach corner,$(call corners,$(kit)),build/$(kit)/tables/$(corner)/device.csv))

# The QA model is checked against a slice array at these corners
QA_CORNERS = tt ss_cold ff_hot
QA_FILES = $(foreach kit,$(KITS),$(foreach corner,$(QA_CORNERS),build/$(kit)/qamodel/$(corner).csv))

.PHONY: all layouts tables sizing pathcheck qamodel ladder test pytest structure signoff characterise clean

# ---------------------------------------------------------------- build
all: layouts tables sizing

layouts: $(foreach kit,$(KITS),build/$(kit)/built)

.SECONDEXPANSION:
build/%/built: $(SOURCES) $$(PARAMS_$$*) $$(SIZES_$$*)
	$(foreach params,$(PARAMS_$*) $(SIZES_$*),$(PYTHON) -m bohqa netlist --kit $* --params $(params) --out build/$* &&) true
	$(foreach params,$(PARAMS_$*) $(SIZES_$*),$(PYTHON) -m bohqa layout --kit $* --params $(params) --out build/$* &&) true
	touch $@

# ---------------------------------------------------------------- tables
tables:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j $(TABLE_WORKERS) $(TABLE_FILES); status=$$?; \
	echo "tables: $$(( $$(date +%s) - start )) s wall on $(TABLE_WORKERS) workers, exit $$status"; \
	exit $$status

define table_rule
build/$(1)/tables/$(2)/device.csv: $$(SOURCES) signoff/qavga_$(1).limits.toml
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
build/$(1)/qamodel/$(2).csv: build/$(1)/tables/$(2)/device.csv $$(SOURCES)
	$$(PYTHON) -m bohqa qamodel --kit $(1) --corner $(2) --tables build/$(1)/tables --out build/$(1)/qamodel
endef
$(foreach kit,$(KITS),$(foreach corner,$(QA_CORNERS),$(eval $(call qa_rule,$(kit),$(corner)))))

# ---------------------------------------------------------------- sizing
# A kit that no design meets must have its row in signoff/pending, else the target fails
sizing: tables
	@$(foreach kit,$(KITS),start=$$(date +%s); \
	$(PYTHON) -m bohqa size --kit $(kit) --out build/$(kit)/sizing.json; status=$$?; \
	echo "size $(kit): $$(( $$(date +%s) - start )) s wall, exit $$status"; \
	if [ $$status -eq 3 ] && grep -q '^bohqa:sizing:$(kit) ' signoff/pending; then \
	  echo "size $(kit): listed in signoff/pending"; status=0; fi; \
	[ $$status -eq 0 ] &&) true

# ---------------------------------------------------------------- schematic check
# A refused kit is checked on its best design; misses must stand in signoff/pending
pathcheck: sizing
	@$(foreach kit,$(KITS),start=$$(date +%s); sizing=build/$(kit)/sizing.json; \
	[ -f $$sizing ] || sizing=build/$(kit)/sizing.refused.json; \
	$(PYTHON) -m bohqa path-check --kit $(kit) --sizing $$sizing --out build/$(kit)/pathcheck; status=$$?; \
	echo "path-check $(kit): $$(( $$(date +%s) - start )) s wall, exit $$status"; \
	if [ $$status -eq 1 ] && grep -q '^bohqa:pathcheck:$(kit) ' signoff/pending; then \
	  echo "path-check $(kit): listed in signoff/pending"; status=0; fi; \
	[ $$status -eq 0 ] &&) true

# ---------------------------------------------------------------- ladder window
ladder: tables
	@$(foreach kit,$(KITS),$(PYTHON) -m bohqa ladder --kit $(kit) --tables build/$(kit)/tables &&) true

# ---------------------------------------------------------------- checks
test: pytest structure signoff characterise tables qamodel ladder sizing pathcheck

pytest:
	$(PYTHON) -m pytest -q

structure: layouts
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
