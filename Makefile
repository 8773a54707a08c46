# Avens: build and verify every cell in every slice, then write reports/status.md.
#   make -j$(nproc)        the main job (creates .venv itself)
#   make test              the main job, then the test suite (damaged copies included); what CI runs
#   make datasheets        datasheets/<cell>.md from the build (after make)
#   make views             characterize every cell (tt, ss) and write libs/<slice>/{lib,verilog}
#   make corners           every cell of every slice at ff 25 C, tt -40 C and tt 100 C: extracted simulation,
#                          characterization and Liberty (reports/corners.md); after make
#   make longchannel       the long-channel option on every logic cell of every slice (reports/leakage.md); after make
#   make vmin              Vmin per cell of avens_s8 and of the kit's fa_1, xor2_1, maj3_1 (reports/corners.md)
#   make mutations         the damaged-copy suite alone (reports/mutations.md)
#   make compare           Avens beside sky130_fd_sc_hd, one bench (reports/comparison.md), after make
#   make cell C=inv_1 S=avens_s8   one cell in one slice
#   make abut              seeded random rows per slice, both decks (reports/abutment.md)
#   make vdd               lowest VDD at which each reduced-swing cell passes (reports/vdd.json; not run by CI)
#   make sizing            the sizing bench of the reduced-swing cells (reports/sizing.md; not run by CI)
#   make libcheck          the independent Liberty bench (tb/libbench.py) on every committed Liberty file with a
#                          build: extra corners, goal libraries after make goals (reports/libcheck.md)
#   make not-met           reports/not_met.md, the one list of what is not met (make and make test write it too)
#   make release           dist/avens-<version>.tar.gz of the views; refuses while reports/not_met.md holds a row
PY      := .venv/bin/python
SLICES  ?= avens_s8 avens_s10 avens_s12
CELLS    = $(shell $(PY) -m avens cells)
# the independent Liberty bench (issue 23) is no source of a cell: a change to it re-runs only the bench
BENCH_SOURCES := tb/libbench.py tb/libbench_seq.py tb/libbench/deck.spice avens/libcheck.py
SOURCES := $(filter-out $(BENCH_SOURCES),$(shell find avens tb -name '*.py' -o -name '*.spice')) \
           $(wildcard schematics/* models/*) pyproject.toml
RESULTS  = $(foreach s,$(SLICES),$(foreach c,$(CELLS),build/$(s)/$(c)/result.json))
GOAL_RESULTS = $(foreach s,$(GOALS),$(foreach c,$(CELLS),build/$(s)/$(c)/result.json))
CORNERS := tt ss
EXTRA   := ff tt_n40C tt_100C
CHARS    = $(foreach s,$(SLICES),$(foreach c,$(CELLS),$(foreach k,$(CORNERS),build/$(s)/$(c)/char/$(k).json)))
# the extra corners in CI: the extracted simulation of every cell of avens_s8 and the characterization of
# CI_CELLS in avens_s8 (the full set, every cell of every slice, is `make corners`; README, "Corners")
CI_CELLS ?= inv_1 nand2_1 xor2 xor_3t schmitt_buf
# and the sequential cells at tt and ss only (their setup/hold tests read the characterization)
CI_SEQ   ?= dfxtp_1 dlxtp_1
SIMS_X   = $(foreach s,$(SLICES),$(foreach c,$(CELLS),build/$(s)/$(c)/corners.json))
SIMS_CI  = $(foreach c,$(CELLS),build/avens_s8/$(c)/corners.json)
CHARS_X  = $(foreach s,$(SLICES),$(foreach c,$(CELLS),$(foreach k,$(EXTRA),build/$(s)/$(c)/char/$(k).json)))
CHARS_CI = $(foreach c,$(CI_CELLS),$(foreach k,$(CORNERS) $(EXTRA),build/avens_s8/$(c)/char/$(k).json)) \
           $(foreach c,$(CI_SEQ),$(foreach k,$(CORNERS),build/avens_s8/$(c)/char/$(k).json))

# the retarget goal libraries (README, "Retarget goals"): shipped views, proven and benched by make test
GOALS   := avens_s12n avens_s12s avens_s10s

# the independent Liberty bench (tb/libbench.py, avens/libcheck.py; issue 23): every cell against the committed
# Liberty of its library at a corner, from this build's extraction (build/<slice>/<cell>/bench/<corner>.json).
# CI (make test) benches every cell of every committed Liberty file (BENCHES_ALL: the slices at every corner
# they have a file for, the goal libraries at tt and ss, whose cells it proves for that); make (the main job)
# the slices at tt and ss; make libcheck every committed file
# One bench process per library and corner (build/<slice>/bench_<corner>.json lists its cells): its Python and
# Liberty parser start once, not once per cell
BENCHES  = $(foreach s,$(SLICES),$(foreach k,$(CORNERS),build/$(s)/bench_$(k).json))
BENCHES_ALL = $(foreach s,$(SLICES),$(foreach k,$(CORNERS) $(EXTRA),build/$(s)/bench_$(k).json)) \
              $(foreach s,$(GOALS),$(foreach k,$(CORNERS),build/$(s)/bench_$(k).json))

.PHONY: all venv verify report test cell clean mutations compare abut datasheets blocks block-results goals retarget stacks stack-results vmin longchannel sizing vdd stacks-failing not-met release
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

# a retarget (avens_s10, avens_s12) runs after the cell's avens_s8 run: it then finds the source's gate-pad
# placement in build/cache/rows instead of searching for it again in parallel (fa_tg20: about 3 min each)
# (the goal libraries too, when make test builds them beside the slices)
ifneq ($(filter avens_s8,$(SLICES)),)
$(foreach c,$(CELLS),$(foreach s,$(filter-out avens_s8,$(sort $(SLICES) $(GOALS))),$(eval build/$(s)/$(c)/result.json: | build/avens_s8/$(c)/result.json)))
endif

# a restored cell's proof reads the extraction of its Schmitt buffers in the same slice (flow.buffer_pex):
# each buffer is verified first, and a new buffer proves the cell again
RESTORES = $(shell $(PY) -m avens cells --restored)
$(foreach s,$(sort $(SLICES) $(GOALS)),$(foreach p,$(RESTORES),$(eval build/$(s)/$(word 1,$(subst :, ,$(p)))/result.json: build/$(s)/$(word 2,$(subst :, ,$(p)))/result.json)))

verify: $(PY)
	$(MAKE) --no-print-directory results

.PHONY: results goal-results chars views
results: $(RESULTS)
goal-results: $(GOAL_RESULTS)

# NLDM characterization of a cell at a corner (build/<slice>/<cell>/char/<corner>.json), from its
# extraction; every input an ideal ramp, in every state of the other inputs.
# A cell that cannot be characterized is reported and leaves no json: the Liberty step then fails.
.SECONDEXPANSION:
build/%/char/tt.json: build/%/result.json
	$(PY) -m avens char $(notdir $*) $(patsubst %/,%,$(dir $*)) tt || true
build/%/char/ss.json: build/%/result.json
	$(PY) -m avens char $(notdir $*) $(patsubst %/,%,$(dir $*)) ss || true

define bench_rule
build/%/bench_$(1).json: $$$$(foreach c,$$$$(CELLS),build/$$$$*/$$$$(c)/result.json) $(BENCH_SOURCES) $$$$(wildcard libs/$$$$*/lib/*.lib)
	$$(PY) -m avens libcheck $$* $(1) || true
endef
$(foreach k,$(CORNERS) $(EXTRA),$(eval $(call bench_rule,$(k))))

# the corners beyond the proof: extracted simulation (build/<slice>/<cell>/corners.json), then the tables
build/%/corners.json: build/%/result.json
	$(PY) -m avens corners $(notdir $*) $(patsubst %/,%,$(dir $*)) || true
define extra_char
build/%/char/$(1).json: build/%/corners.json
	$$(PY) -m avens char $$(notdir $$*) $$(patsubst %/,%,$$(dir $$*)) $(1) || true
endef
$(foreach k,$(EXTRA),$(eval $(call extra_char,$(k))))

chars: $(PY)
	$(MAKE) --no-print-directory char-results

.PHONY: char-results corners corner-results ci-corners ci-views benches libcheck
char-results: $(CHARS)
benches: $(BENCHES)
# the LEF each library's layout gives (build/lef/<lib>.lef), which the committed one must equal
# (avens/viewcheck.py); the goal libraries' too
LEFS = $(foreach s,$(SLICES) $(GOALS),build/lef/$(s).lef)
build/lef/%.lef: $(SOURCES) $$(foreach c,$$(CELLS),build/$$*/$$(c)/result.json) | build/.start
	$(PY) -m avens lef --build $*

# CI: the independent bench of every cell of every committed Liberty file (the goal libraries' proofs come
# with it), and the full characterization of CI_CELLS in avens_s8 at every corner
ci-views: $(BENCHES_ALL) $(SIMS_CI) $(CHARS_CI) $(LEFS)

# the independent bench on every committed Liberty file that has a build (after make, make corners, make goals)
libcheck: $(PY)
	$(MAKE) --no-print-directory $(BENCHES_ALL)
	$(PY) -m avens libcheck-report
corner-results: $(SIMS_X) $(CHARS_X)
ci-corners: $(SIMS_CI) $(CHARS_CI)

# every cell of every slice at the extra corners, the Liberty of each, and reports/corners.md
corners: $(PY)
	$(MAKE) --no-print-directory corner-results
	$(PY) -m avens views --corners $(EXTRA) -- $(SLICES)
	$(PY) -m avens corners-report $(SLICES)

# Liberty per slice and corner (libs/<slice>/lib/) and Verilog (libs/<slice>/verilog/), from the
# characterization; needs the LEF (areas)
views: chars
	$(PY) -m avens lef $(SLICES)
	$(PY) -m avens views $(SLICES)

report: verify
	$(MAKE) --no-print-directory chars
	$(PY) -m avens lef $(SLICES)
	$(PY) -m avens views $(SLICES)
	$(MAKE) --no-print-directory benches
	$(PY) -m avens libcheck-report
	$(PY) -m avens devices
	$(PY) -m avens pinaccess $(SLICES) $(GOALS) || true
	st=0; $(PY) -m avens report $(SLICES) || st=1; $(MAKE) --no-print-directory abut || st=1; \
	$(PY) -m avens not-met || st=1; rm -f build/.start; exit $$st

# the routed block of a slice (build/blocks/<slice>/result.json): synthesis, OpenROAD, sign-off; it
# uses the cells' GDS and verdicts, hence their results, and the committed LEF and Liberty
BLOCKS   = $(foreach s,$(SLICES),build/blocks/$(s)/result.json)
build/blocks/%/result.json: $(SOURCES) flow/block.tcl flow/constraints.toml tests/cases/block.v lef/%.lef libs/%/lib/$$*__tt_025C_0v50.lib \
		libs/%/lib/$$*__ss_025C_0v50.lib $$(foreach c,$$(CELLS),build/$$*/$$(c)/result.json)
	$(PY) -m avens block $* || true

block-results: $(BLOCKS)

blocks: $(PY)
	$(MAKE) --no-print-directory block-results
	$(PY) -m avens blocks $(SLICES)

# the report's exit status says whether every cell passed; the tests judge the flow and the cells
# (tests/test_library.py), so a reported failing cell does not stop them.  It proves the goal libraries'
# cells too (their views are shipped).  CI does not re-characterize every cell (hours on 2 cores): the
# independent bench (tb/libbench.py) checks every cell of every committed Liberty file, and CI_CELLS of
# avens_s8 are characterized in full at every corner (README, "Timing views"); pytest runs the view checks
# (avens/viewcheck.py) on the committed views and on damaged copies of them;
# the whole-file comparisons it cannot make are rows of reports/not_met.md.  The committed LEF is not
# rewritten here: pin access and the blocks use it as committed, and tests/test_lef.py compares it with
# what the layout gives.  The failing stacks are built too (in FAILING_SLICES), so their test runs.
# pytest runs one worker per core (pytest-xdist), each test file whole on one worker (their run folders are
# tmp_path or a folder no other file uses).
test: $(PY)
	$(MAKE) --no-print-directory results goal-results
	$(PY) -m avens pinaccess $(SLICES) $(GOALS) || true
	$(MAKE) --no-print-directory ci-views block-results stack-results stack-failing-results
	$(PY) -m avens libcheck-report
	$(PY) -m avens devices
	$(PY) -m avens report $(SLICES) || true
	$(PY) -m avens blocks $(SLICES)
	$(PY) -m avens stacks-report $(STACK_SLICES) || true
	$(PY) -m avens not-met
	rm -f build/.start
	$(PY) -m pytest -q -n auto --dist loadfile

# the long-channel option (avens/longchannel.py): picks, redraws and proves each cell's off-critical devices long
longchannel: $(PY)
	$(PY) -m avens longchannel $(SLICES)

# Vmin per cell (avens/vmin.py), appended to reports/corners.md; after make
vmin: $(PY)
	$(PY) -m avens vmin
	$(PY) -m avens corners-report $(SLICES)

# the comparison table (reports/comparison.md); needs the extractions of the main run
compare: $(PY)
	$(PY) -m avens compare
	$(PY) -m avens compare-energy

# 4-bit stacks (avens/stack.py): build/stacks/<slice>/<stack>/result.json, one per stack and slice, and
# four kit fa_1 on the same bench (build/stacks/kit); then reports/stacks.md (non-zero if any fails).
# stacks-failing: the stacks in FAILING (they fail their proof; reported, not part of make test)
STACKS        = $(shell $(PY) -m avens stacks)
STACKS_FAILING = $(shell $(PY) -m avens stacks --failing)
STACK_SOURCES = $(SOURCES) $(wildcard schematics/stacks/* models/stacks/* libs/*/lib/*.lib)
STACK_SLICES ?= $(SLICES)
STACK_RESULTS = build/stacks/kit/1.8/result.json build/stacks/kit/0.5/result.json \
                $(foreach s,$(STACK_SLICES),$(foreach k,$(STACKS),build/stacks/$(s)/$(k)/result.json))

build/stacks/kit/%/result.json: $(STACK_SOURCES)
	$(PY) -m avens stack kit $* || true
build/stacks/%/result.json: $(STACK_SOURCES)
	$(PY) -m avens stack $(notdir $*) $(patsubst %/,%,$(dir $*)) || true

stacks: $(PY)
	$(MAKE) --no-print-directory stack-results
	$(PY) -m avens stacks-report $(STACK_SLICES)

stack-results: $(STACK_RESULTS)

# make test builds the failing stacks of FAILING_SLICES only (avens_s8; their CPU time is the job s column of
# reports/stacks.md: all three slices would triple it, which 2 cores cannot fit in SPEC 9's hour); the others stay rows of
# reports/not_met.md ("not built in this run") until they run.  make stacks-failing builds every slice.
FAILING_SLICES ?= avens_s8
.PHONY: stack-failing-results
stack-failing-results: $(foreach s,$(FAILING_SLICES),$(foreach k,$(STACKS_FAILING),build/stacks/$(s)/$(k)/result.json))

stacks-failing: $(PY)
	$(MAKE) --no-print-directory stack-failing-results FAILING_SLICES="$(STACK_SLICES)"
	$(PY) -m avens stacks-report $(STACK_SLICES) || true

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

# the retarget goal libraries (README, "Retarget goals"): proof, characterization, LEF, Liberty, random rows
goals: $(PY)
	$(MAKE) --no-print-directory results chars SLICES="$(GOALS)"
	$(PY) -m avens lef $(GOALS)
	$(PY) -m avens views $(GOALS)
	$(MAKE) --no-print-directory abut SLICES="$(GOALS)"

retarget: $(PY)
	$(PY) -m avens retarget

# the one list of what is not met (reports/not_met.md), from the build and the committed files
not-met: $(PY)
	$(PY) -m avens not-met

# a versioned tarball of the library views (dist/); refuses, naming the row count, while the list holds a row
release: $(PY)
	$(PY) -m avens release
