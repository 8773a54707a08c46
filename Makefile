# Avens: build and verify every cell in every slice, then write reports/status.md.
#   make -j$(nproc)        the main job (creates .venv itself)
#   make test              the main job, then the test suite (damaged copies included); what CI runs
#   make datasheets        datasheets/<cell>.md from the build (after make)
#   make views             characterize every cell (tt, ss) and write libs/<slice>/{lib,verilog}
#   make mutations         the damaged-copy suite alone (reports/mutations.md)
#   make compare           Avens beside sky130_fd_sc_hd, one bench (reports/comparison.md), after make
#   make cell C=inv_1 S=avens_s8   one cell in one slice
#   make abut              seeded random rows per slice, both decks (reports/abutment.md)
#   make vdd               lowest VDD at which each reduced-swing cell passes (reports/vdd.json; not run by CI)
#   make sizing            the sizing bench of the reduced-swing cells (reports/sizing.md; not run by CI)
PY      := .venv/bin/python
SLICES  ?= avens_s8 avens_s10 avens_s12
CELLS    = $(shell $(PY) -m avens cells)
SOURCES := $(shell find avens tb -name '*.py' -o -name '*.spice') $(wildcard schematics/* models/*) pyproject.toml
RESULTS  = $(foreach s,$(SLICES),$(foreach c,$(CELLS),build/$(s)/$(c)/result.json))
CORNERS := tt ss
CHARS    = $(foreach s,$(SLICES),$(foreach c,$(CELLS),$(foreach k,$(CORNERS),build/$(s)/$(c)/char/$(k).json)))

.PHONY: all venv verify report test cell clean mutations compare abut datasheets sizing vdd
all: report

venv: $(PY)
$(PY): pyproject.toml
	python3.11 -m venv .venv
	.venv/bin/pip install -q -e .
	touch $(PY)

build/.start: | $(PY)
	mkdir -p build && date +%s > $@

# build/<slice>/<cell>/result.json: stem is <slice>/<cell>
build/%/result.json: $(SOURCES) | build/.start
	$(PY) -m avens verify $(notdir $*) $(patsubst %/,%,$(dir $*)) || true

verify: $(PY)
	$(MAKE) --no-print-directory results

.PHONY: results chars views
results: $(RESULTS)

# NLDM characterization of a cell at a corner (build/<slice>/<cell>/char/<corner>.json), from its
# extraction; pass-transistor inputs are driven by the slice's own inv_2, hence its result too.
# A cell that cannot be characterized is reported and leaves no json: the Liberty step then fails.
.SECONDEXPANSION:
build/%/char/tt.json: build/%/result.json build/$$(firstword $$(subst /, ,$$*))/inv_2/result.json
	$(PY) -m avens char $(notdir $*) $(patsubst %/,%,$(dir $*)) tt || true
build/%/char/ss.json: build/%/result.json build/$$(firstword $$(subst /, ,$$*))/inv_2/result.json
	$(PY) -m avens char $(notdir $*) $(patsubst %/,%,$(dir $*)) ss || true

chars: $(PY)
	$(MAKE) --no-print-directory char-results

.PHONY: char-results
char-results: $(CHARS)

# Liberty per slice and corner (libs/<slice>/lib/) and Verilog (libs/<slice>/verilog/), from the
# characterization; needs the LEF (areas)
views: chars
	$(PY) -m avens lef $(SLICES)
	$(PY) -m avens views $(SLICES)

report: verify
	$(MAKE) --no-print-directory chars
	$(PY) -m avens lef $(SLICES)
	$(PY) -m avens views $(SLICES)
	$(PY) -m avens devices
	st=0; $(PY) -m avens report $(SLICES) || st=1; $(MAKE) --no-print-directory abut || st=1; \
	rm -f build/.start; exit $$st

# the report's exit status says whether every cell passed; the tests judge the flow and the cells
# (tests/test_library.py), so a reported failing cell does not stop them
test: verify
	$(MAKE) --no-print-directory chars
	$(PY) -m avens lef $(SLICES)
	$(PY) -m avens views $(SLICES)
	$(PY) -m avens devices
	$(PY) -m avens report $(SLICES) || true
	rm -f build/.start
	$(PY) -m pytest -q

# the comparison table (reports/comparison.md); needs the extractions of the main run
compare: $(PY)
	$(PY) -m avens compare

abut: $(PY)
	st=0; for s in $(SLICES); do $(PY) -m avens abut $$s || st=1; done; exit $$st

# a datasheet per cell (datasheets/<cell>.md; pictures in build/datasheets), after the main job
datasheets: $(PY)
	$(PY) -m avens datasheets

vdd: $(PY)
	$(PY) -m avens vdd

sizing: $(PY)
	$(PY) -m avens sizing

mutations: $(PY)
	$(PY) -m avens damaged

cell: $(PY)
	$(PY) -m avens verify $(C) $(S)

clean:
	rm -rf build
