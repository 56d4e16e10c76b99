# Agquar

A two-bit-per-cell mask ROM read path on SKY130 at 1.2 V, for sensor-node chips that wake, read a
few hundred bits of trim and boot code, and cut the supply. The client's statement of work is
`../shared/brief.md`; its table of figures lives here as data in `agquar/spec/spec.yaml`.

## Two commands (all set-up included, fresh machine of the `chip` kind)

```sh
make main     # the main job: image -> slice -> DRC, LVS, extraction -> benches -> spec table
make test     # the test suite that CI runs (.ci/run calls it)
```

Both first run `.ci/setup`, which installs the Python packages (`requirements.txt`, from PyPI) and
checks that ngspice, Magic, netgen, KLayout, xschem, Icarus and Verilator and the sky130A kit
(`$PDK_ROOT`, default `/opt/pdk`) are present, saying clearly what is missing. `make main` writes
everything to `build/spine/` (run folder; `RUN=...` picks another) and prints the spec table with
the not-yet-met list; the same table is in `build/spine/report.md`. `make long` is the long form
(all nine process x temperature corners, 40 Monte Carlo seeds). Single stages: `make build drc lvs
pex bench cmp mc model faults check`. `make whatif` runs the flow again on copies of the tree, each
with one named change (`agquar/benches/whatif.py`: design attempts, and benches that test a cause
before it is named); `build/whatif/whatif.md` gets their tables.

## What is built (the spine)

A 4x2-cell slice of the read path from `tests/cases/spine.hex`:

| block | file (netlist / layout) | what it is |
|---|---|---|
| cell | `agquar/cells/bitcell.py` | level 0 = no transistor, levels 1..3 = nfet_01v8_lvt at three widths |
| column | `agquar/cells/column.py` | native nfet_03v3_nvt load, pfet precharge, 2:1 nfet mux; three reference branches built like a data column |
| comparator | `agquar/cells/cmp_lvt.sch`, `cmp_nvt.sch` (+ `.sym`), `comparator.py` | static preamp (biased while rwl is on) + NMOS StrongARM + NAND SR latch; lvt input pair for ref_r01, native for ref_r12/ref_r23; its own supply pin vdd_cmp (docs/comparators.md, drawings `make docs`) |
| decoder | `agquar/cells/gray_dec.sch`, `gray_dec.py` | thermometer to Gray: levels 0..3 read 00, 01, 11, 10 |
| drivers | `agquar/cells/driver.py` | one inverter chain per control line (word lines, column selects, pre_b, rwl, sae), each from its own supply pin, sized for its line in the 16x16 array |
| slice | `agquar/array/slice.py` | assembles one flat device list into the netlist and the layout |
| layout engine | `agquar/cells/primitives.py`, `agquar/array/channel.py` | our own MOS, contact, tap and well primitives; one device row over a routing channel; each comparator's differential pairs and the data and reference lines in tracks between vss shields |
| process | `agquar/process/sky130.py` | every layer number and rule value |
| sizes | `agquar/design/sizes.yaml` | every device size and bench timing value |
| sign-off | `agquar/signoff/` | KLayout deck + Magic drc(full), Magic extraction (R and C) and its reduction for the benches (`reduce.py`), netgen LVS |
| benches | `agquar/benches/` | read bench (pattern, levels, gaps, access, energy: `.meas` in the deck, the flow only collects them), the 16x16 array's load on the control lines (`array_load.py`), the comparators in situ (`insitu.py`: trip points by bisection on a bench-only source in series with each reference input, decision time, kickback, the margin from the Monte Carlo offsets), Monte Carlo, cell-level comparator benches, numpy column model, the profile of every ngspice run (`profile.py`) |
| cross-checks | `agquar/benches/xcheck/` | decks written apart from the flow that measure every reported figure a second way, with no template or analysis code of the flow's; they share its netlists, the spec and sizes, the column model (its error is the figure), the comparators' nominal offsets (to place the ladder) and, for the margin, the flow's per-seed in-situ data (runs of their own would cost too much CI time): run.py's docstring says how (tests/test_crosscheck.py; tests/test_mutations.py plants each way of mis-measuring and sees the cross-check fail) |
| spec | `agquar/spec/spec.yaml`, `not_yet_met.yaml`, `check.py` | the table, the one not-yet-met list, the checker |

## The array's blocks (drawn as a memory, signed off alone)

The product's array is drawn as tiles at a pitch, the periphery to that pitch (`make blocks
blockbench`, also stages of the main job; run folder `RUN/blocks/`, `RUN/blockbench/`):

| block | file (netlist / layout) | what it is |
|---|---|---|
| bitcell | `agquar/cells/bitcell.py` | the dense NOR cell: poly word line across, diff W along it at the left of its bitline column; neighbours along a bitline share each contact row (drain rows odd, source rows even); row pitch 0.55 um and column pitch level-3 W + 0.27 um, both from the rules |
| cell array | `agquar/array/cell_array.py` | 16 x 16 cells from a 32-word image: poly word lines strapped in met2 at the left, middle and right, met1 bitline and vss rail per column, bitline pins (met2) below, a p-tap row with the vss bus above |
| row decoder | `agquar/array/row_decoder.py` | the row address (ra3..ra0) to 16 word lines: two 2->4 predecoders (one gated by wl_en), per row a NAND2 and the word-line driver, at the array's row pitch; word lines leave on met2 at the array's word-line ys |
| block flow | `agquar/blocks.py` | each block built, DRC (both decks), LVS (pins, sizes, port order) and R+C extraction; the area table (`RUN/blocks/area.md`, docs/array.md) |
| block benches | `agquar/benches/bitline_c.py`, `wordline_rc.py`, `decoder_timing.py` | bitline C per image, word-line RC, decoder delay and the unselected word lines' glitch, on the extracted blocks at every corner of the form (design rows; docs/array.md derives each limit from the read cycle's timing) |
| block cross-checks | `agquar/benches/xcheck/blocks.py` (+ `blocks_*.cir`) | decks written apart from the block benches: bitline C by an AC analysis, the word line's and the decoder's far end as the latest of every gate's crossing, the glitch over a read-like sequence of their own; at the typical corner and ss 125 C on the CI run's netlists (tests/test_blocks_xcheck.py, with the mutants in tests/mutants/blocks/) |

Images for the array (`tests/cases/`): `default.hex` (the default 32-word image), `all_levels.hex`
(every level on every bitline and every word line in turn), `checkerboard.hex` (neighbouring cells
at levels 0 and 3), `uniform_level1.hex` and `uniform_level3.hex` (the lightest and heaviest
bitline and word line, for the benches).

Hex images: one word per line in address order, `#` or `//` comments; each 2-bit cell holds the
Gray code of its level. A malformed, wrong-size or out-of-range image stops the generator with
`file:line:` and writes nothing.

## Figures, limits and the not-yet-met list
`agquar/spec/spec.yaml` holds every row of the specification's table. Every limit equals the
specification's figure (the row's `spec`, printed beside the limit in the report) and never
moves: the checker refuses a spec whose limit differs, whatever reason it gives. The
first-milestone hand analysis (`docs/hand_analysis.md`) revised none.

`agquar/spec/not_yet_met.yaml` is the one list CI prints: every binding row measured short of its
limit (with its worst figure and corner) or not measured yet, every stretch row not measured yet,
and every block, bench, deliverable and image of the specification that is not built (`inventory` in
spec.yaml names the files that show each exists). The checker (`agquar/spec/check.py`) fails when
a binding row misses and is not listed, when a listed row now passes (take it off), and when an
unbuilt item is not listed; `released: false` until the list is empty. Each figure names what it
was measured on (`on: slice` today); the pattern row counts only on the 16x16 array, and a
figure whose `on` names no object of the spec is a run error.

Every figures file carries the run's id, the image's sha256 and the form (`RUN/manifest.json`);
`check` refuses figures of another run or image (exit 2). Exit status of the flow and the checker:
0 the spec holds, 1 a check failed, 2 a run error (bad image, missing kit, failed tool).

Short and long form: `make long` runs every process x temperature corner with 40 seeds and writes
`reports/long.md` (committed): each row at each corner, its worst corner, run time and cores. CI's
short form (`short_corners` in spec.yaml, 8 seeds) is the typical corner, the specification's two extremes
(ss -40 C, ff 125 C) and the corner where each binding row was worst in that report; the Monte
Carlo runs at typical and at the worst corners of its rows (`mc_short_corners`), the nominal
in-situ comparator benches at typical, at the worst corners of theirs and at every Monte Carlo
corner (`cmp_short_corners`: the Monte Carlo centres its bisection on their trip points). Tests
hold these lists equal to the report, so run `make long` and update them together. Every ngspice run leaves a
profile beside its deck (`<name>.profile.json`: wall time, time outside the analyses, that is
reading the deck and the kit's models, analysis time, transients, time points);
`RUN/profile.md` sums them by stage and corner (`python3 -m agquar.benches.profile RUN`), and
`reports/long.md` carries the long form's. What made the benches fast, each lever measured and
tied to the previous method, is `docs/fast_benches.md` (tests/test_fast_benches.py).

Post-extraction benches pair each process corner with an interconnect corner (`rc_corners`,
`rc_scale`: tt-nominal, ss-max, ff-min, factors from the kit's OpenRCX tables). The read bench and
its nominal figures use Magic's R+C extraction, reduced (`agquar/signoff/reduce.py`: every wire
node whose time constant is under 0.1 ps folded into its neighbours, TICER's quick nodes; each
net's total C kept; 24,000 R become 1,800 on the slice, the bench runs 6x faster); the
cross-check reads the unreduced netlist. The Monte Carlo and in-situ comparator runs use the
C-only extraction (wire R shifts data and reference lines alike and is covered by the R+C runs).
Magic's R+C netlist counts coupling C twice (extresist moves it to substrate and ext2spice keeps
it too); `extract.count_c_once` puts each C back once, and extraction stops if any net's total C
differs from the C-only netlist's by more than `tolerances.extraction_c` (5 %); an extresist
that fails stops it too (the C-only netlist never stands in for the R+C one).

How each figure is measured: the read bench drives only the logic inputs of the drawn drivers;
every supply (the array's vdd, each driver group's vdd_wl, vdd_csel, vdd_pre, vdd_rwl, vdd_sae,
and the logic inputs) is integrated by `.meas` over each read. Access is the word line pin's 50 %
to each toggling output bit's 50 %, slowest bit of the slowest read; levels and references are
read when sae crosses `sense_at` x vdd. Every figure agrees with its cross-check deck within
`tolerances.crosscheck` (10 %; the margin, which crosses zero, within 10 % of its 20 mV limit).

## Planted faults, mutants and checks that cannot run

No fault is a switch or parameter of the product. Each is a deliberate test bug kept with the
tests and applied to a copy:

| where | what | applied to | caught by |
|---|---|---|---|
| `tests/faults/` | the fixed list of eight planted faults, each with a twin just inside its check's limit that must pass: level 2 drawn as level 1, middle reference at twice its W, bitlines shorted, a net opened, poly one grid step short of poly.2, one device's W and one's L one step past netgen's tolerance (read from the kit's setup file), two ports swapped on the `.subckt` line | copies of the run's built GDS and netlists (`RUN/faults/<name>`, `<name>_twin`) | pattern errors, the margin row, LVS (the last three with DRC clean on the same copy), DRC |
| `tests/mutants/` | each way the flow could mis-measure a figure (a reduction, a sign, a scale, the seeds counted, a trigger edge) | a copy of the source tree | the cross-check (`tests/test_mutations.py`) |
| `tests/xcheck_mutants/` | each reduction of the cross-check with min and max swapped | a copy of the source tree | the cross-check's rule tests (`tests/test_xcheck_mutants.py`) |

The flow's `faults` stage (`make faults`, and the main job) loads `tests/faults/`, runs the list
on the current design and writes the `fault_*` rows. The array's blocks have a fixed list of
their own (`BLOCK_FAULTS`, damages in `tests/faults/blocks/`), run by the same stage on the
views the `blocks` stage built: on the cell array of the default image a cell drawn at the wrong
level, two bitlines shorted, a bitline opened, a poly spacing cut, one cell's W and one's L past
netgen's tolerance and two ports swapped; on the row decoder W and L past tolerance, two ports
swapped and two word-line pins swapped (`tests/damages/swap_wordline_pins.py`). Their figures
stand on the same rows stamped `on: cell_array` / `on: row_decoder` (and on
fault_wrong_level_cell, fault_wordline_pins_swapped). Two limits of these damages, stated
plainly: the cell's L is 0.15 um, where netgen's 1 % tolerance is under the 5 nm grid, so the
array's L twin (just inside) is a 5 nm widening of field poly that changes no L; and every
decoder gate is at its model's smallest L with a contact or its series partner at the rule on
both sides, so no decoder L can move one grid step with DRC clean: the decoder's L fault is
caught by LVS with DRC not clean too (the other LVS damages are DRC clean). LVS checks the schematic's `.subckt` port
order against the slice's interface (`slice.PORTS`), as netgen matches pins by name only. A check
whose input is missing, empty, truncated, unparsed or NaN is a run error (exit 2), never a pass or
a zero; each gate has a test that garbles its input.

## Tool notes
- Packages named in the brief are all served here; none was replaced.
- `../shared/notes/toolchain.md` has the measured tool facts the flow relies on (exit codes
  that lie, DRC switches, model bins, mismatch seeding).
