# Agquar spine: hex image -> slice netlist + layout -> DRC, LVS, extraction -> benches -> spec table.
# `make main` is the main job (short form: tt 27, ss -40, ff 125; 8 Monte Carlo seeds);
# `make long` the long form (9 PVT corners, 40 seeds) in build/long, whose corner matrix becomes
# reports/long.md (committed: CI's short form holds each row's worst corner from it);
# `make test` the test suite CI runs.
PYTHON ?= python3
RUN    ?= build/spine
IMAGE  ?= tests/cases/spine.hex
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1
FLOW = $(PYTHON) -m agquar.flow --run $(RUN) --image $(IMAGE)

SCHEMATICS = agquar/cells/cmp_lvt.sch agquar/cells/cmp_nvt.sch

WHATIFS = as_drawn cmp_out_stage_2x cmp_regen_2x cmp_all_2x cmp_no_wire late_sense

.PHONY: setup docs main long whatif build drc lvs pex blocks blockbench bench cmp mc model faults check test clean
setup:
	bash .ci/setup
# the schematics' drawings in docs/ (xschem, headless); tests/test_comparators.py holds them current
docs:
	$(PYTHON) -m agquar.cells.schematic --svg docs $(SCHEMATICS)
main: setup
	$(FLOW) main
long: setup
	@$(PYTHON) -m agquar.flow --run build/long --image $(IMAGE) --long main; status=$$?; \
	  if [ -f build/long/long.md ]; then mkdir -p reports && cp build/long/long.md reports/long.md \
	  && echo "wrote reports/long.md"; fi; exit $$status
# the flow again on copies of the tree, each with one named change (agquar/benches/whatif.py):
# design attempts and cause tests; build/whatif/whatif.md gets their tables
whatif: setup
	$(PYTHON) -m agquar.benches.whatif $(WHATIFS)
build:
	$(FLOW) build
drc:
	$(FLOW) drc
lvs:
	$(FLOW) lvs
pex:
	$(FLOW) pex
# the array's blocks alone: cell array (five images) and row decoder, each signed off, then their
# benches (bitline C, word-line RC, decoder delay and glitch) at every corner of the form
blocks:
	$(FLOW) blocks
blockbench:
	$(FLOW) blockbench
cmp:
	$(FLOW) cmp
bench:
	$(FLOW) bench
mc:
	$(FLOW) mc
model:
	$(FLOW) model
# the planted faults (tests/faults/: deliberate test bugs, each a damage to a copy of RUN's built
# views, with a twin just inside its check): the fixed lists on the current design (the slice's
# and the blocks').  RUN needs the build, blocks and mc stages first (`make main` runs them all,
# this one last).
faults:
	$(FLOW) faults
check:
	$(FLOW) check
# The flow tests run the short form in build/ci; its spec table and not-yet-met list are printed
# whatever the outcome.
test: setup
	@$(PYTHON) -m pytest -q -p no:cacheprovider --durations=15 tests; status=$$?; \
	  echo; echo "== spec table (build/ci/report.md)"; cat build/ci/report.md 2>/dev/null || echo "(no report: the flow did not reach its check)"; \
	  exit $$status
clean:
	rm -rf build
