# The client's table of figures (../shared/brief.md), as data.  One source of truth for every limit.
#   spec        : the specification's figure (the client's table), printed beside the limit
#   limit       : the limit in force; it equals the specification's figure and never changes (the
#                 first-milestone hand analysis, docs/hand_analysis.md, revised none)
#   sense       : max (measured <= limit) or min (measured >= limit)
#   corners     : where the row is checked; "pvt" = every process x temperature in the long form
#                 and the short corners in CI's short form
#   kind        : binding rows gate CI (or sit on the not-yet-met list); stretch rows print only,
#                 and stay on the list until they are measured
#   measured_on : the objects a figure may be measured on to count (default: any of `objects`)
released: false          # from the first release on, the not-yet-met list must be empty

supply_v: 1.2
processes: [tt, ss, ff]
temperatures_c: [-40, 27, 125]
typical_corner: [tt, 27]
# The specification's two extremes: slow and cold, fast and hot.
extreme_corners: [[ss, -40], [ff, 125]]
# CI's short form of every bench: typical, the two extremes, and the corner where each binding row
# was worst in the last long run (reports/long.md; tests/test_bench_config.py holds the two equal).
short_corners: [[tt, 27], [ss, -40], [ff, 125], [ss, 125], [ff, -40]]
# The short form's fixed-seed Monte Carlo (rows marked short: mc) and nominal in-situ comparator
# benches (rows marked short: cmp): typical and the corner where each such row was worst in the
# last long run (tests/test_bench_config.py).  The Monte Carlo centres its bisection on the
# nominal trip points, so the comparator benches run at every Monte Carlo corner too.
mc_short_corners: [[tt, 27], [ss, 125]]
cmp_short_corners: [[tt, 27], [ss, 125], [ff, -40]]
# Interconnect corner paired with each device corner for post-extraction benches: slow devices see
# the largest wire R and C, fast devices the smallest.  The factors scale Magic's (nominal)
# extraction; they come from the kit's OpenRCX tables (libs.tech/openlane/rules.openrcx.sky130A.
# {min,nom,max}.calibre), and tests/test_spec_source.py computes them again from those files: c
# is the mean over met1 and met2 (over substrate, at minimum pitch) of total C (coupling +
# fringe) against nominal, to one decimal (0.90 and 1.08); r is met1's R against nominal, to two
# decimals (0.747 and 1.329).
rc_corners: {tt: nom, ss: max, ff: min}
rc_scale:
  nom: {c: 1.0, r: 1.0}
  max: {c: 1.1, r: 1.33}
  min: {c: 0.9, r: 0.75}
monte_carlo: {seeds_long: 40, seeds_short: 8, first_seed: 1}
# Bench values of the comparator rows: the input overdrive of the decision-time bench (5 mV, the
# comparator design's choice), which is also the kickback row's limit (docs/comparators.md: a kick on the lines
# larger than the overdrive the comparators must resolve could reverse such a decision).
comparator: {overdrive_mv: 5}
# How closely a measurement must agree with its check:
#   extraction_c: each net's total C in the R+C netlist against the C-only netlist (relative)
#   crosscheck  : each reported figure against its cross-check deck (agquar/benches/xcheck;
#                 relative to the larger of the two figures and the row's limit; counts must be
#                 equal).  The statement of work sets the Liberty rows' tolerance as this
#                 check's: their spec figure (10 %) is this value (tests/test_spec_source.py
#                 holds them equal)
tolerances: {extraction_c: 0.05, crosscheck: 0.10}
# What a figure is measured on.  The specification's pattern test reads the 16x16 array.
objects:
  slice: 4x2-cell slice (agquar/array/slice.py)
  array16: 16x16-cell array with row decoder and column mux
  cell_array: the 16x16 cell array block alone (agquar/array/cell_array.py)
  row_decoder: the row decoder with its word-line drivers, a block alone (agquar/array/row_decoder.py)
# Bench values of the array's blocks (agquar/benches/bitline_c.py, wordline_rc.py,
# decoder_timing.py; docs/access_budget.md derives each design limit):
#   glitch_mv: the largest excursion an unselected word line may make over a read sequence
#              (10 % of the supply: an lvt cell's gate at 0.12 V is far below its threshold)
wordline: {glitch_mv: 120}
# The blocks signed off alone (DRC, LVS), each a corner [block, name] of the block rows: the
# cell array drawn from each image the benches use, and the row decoder.
blocks: [array_default, array_all_levels, array_checkerboard, array_level1, array_level3, row_decoder]

rows:
  # ---- Use case 1: read a programmed image ----
  pattern_errors:
    what: words read back different from the image, extracted 16x16 array, transistor level
    spec: 0
    limit: 0
    unit: words
    sense: max
    corners: pvt
    kind: binding
    measured_on: [array16]
  # ---- Use case 2: wake and read (binding figures) ----
  wake_time:
    what: switch-on to first valid word
    spec: 200
    limit: 200
    unit: ns
    sense: max
    corners: pvt
    kind: binding
  access_time:
    what: "word line to latched data: the word line pin's 50 % (rise) to each output bit's 50 % in its expected direction, slowest bit of the slowest read (.meas in the read bench)"
    spec: 25
    limit: 25
    unit: ns
    sense: max
    corners: pvt
    kind: binding
  energy_per_word:
    what: "energy per 16-bit word read, every supply counted (.meas integrals of -v*i over the read): the array's vdd for 8 data columns sharing the 3 references (8 x (read - reference-only period) + reference-only), the comparators' own supply for 8 data columns (8 x its read energy: 3 comparators a column), plus each drawn control-line driver's own supply (word line, column select, precharge, rwl, sae; sized for the 16x16 array and loaded with its gates and wire) and the drivers' logic inputs; the costliest read"
    spec: 10
    limit: 10
    unit: pJ
    sense: max
    corners: pvt
    kind: binding
  gated_leakage:
    what: supply current with the power switch off
    spec: 100
    limit: 100
    unit: nA
    sense: max
    corners: [[tt, 27]]
    kind: binding
  margin:
    what: "smallest level-to-reference gap minus 3 sigma of comparator offset (40-seed MC), in situ (agquar/benches/insitu.py): for each comparator and neighbouring level, the smallest gap at the sense instant over the seeds, plus the mean in-situ offset in its direction, minus 3 sample sigma of the offsets; each offset is the trip point, found by bisection on a bench-only source in series with the comparator's reference input during a read of the extracted slice, less the gap; the smallest over comparators and levels"
    spec: 20
    limit: 20
    unit: mV
    sense: min
    corners: pvt
    short: mc
    kind: binding
  mc_read_errors:
    what: read errors across the fixed-seed Monte Carlo runs
    spec: 0
    limit: 0
    unit: errors
    sense: max
    corners: pvt
    short: mc
    kind: binding
  cmp_decision_time:
    what: "comparator decision time in the read path (design row): the sae pin's 50 % (rise) to the comparator's latched output 50 %, with its reference shifted to the in-situ trip point -+ the overdrive (nominal devices, C-only extraction of the slice), the slowest comparator and read; a latch that turns late or wrongly counts as infinite.  Limit: the sense window (timing.sae_width) / 1.5"
    spec: null
    limit: null
    derive: {sizes: [timing, sae_width], divide: 1.5}
    unit: ns
    sense: max
    corners: pvt
    short: cmp
    kind: design
  cmp_kickback:
    what: "comparator kickback on the lines (design row): the largest change of v(dl) - v(ref) during the sense window between a read with sae and the same read without it (nominal devices, C-only extraction), every comparator and read.  Limit: the decision-time bench's overdrive (docs/comparators.md)"
    spec: null
    limit: null
    derive: {spec: [comparator, overdrive_mv]}
    unit: mV
    sense: max
    corners: pvt
    short: cmp
    kind: design
  # ---- Use case 3: hand-over ----
  liberty_access_error:
    what: Liberty access entry against an independent ngspice run
    spec: 10
    limit: 10
    unit: "%"
    sense: max
    corners: pvt
    kind: binding
  liberty_setup_error:
    what: Liberty setup entry against an independent ngspice run
    spec: 10
    limit: 10
    unit: "%"
    sense: max
    corners: pvt
    kind: binding
  model_level_error:
    what: numpy cell-current model against ngspice, worst level voltage error
    spec: 15
    limit: 15
    unit: "%"
    sense: max
    corners: pvt
    kind: binding
  # ---- sign-off gates ----
  drc_errors_klayout:
    what: kit KLayout deck (feol, beol, offgrid, floating_met) on the whole slice
    spec: 0
    limit: 0
    unit: errors
    sense: max
    corners: [[layout, layout]]
    kind: binding
  drc_errors_magic:
    what: Magic drc(full) on the whole slice
    spec: 0
    limit: 0
    unit: errors
    sense: max
    corners: [[layout, layout]]
    kind: binding
  lvs_mismatches:
    what: netgen LVS with pins and device sizes (0 = unique match, no property errors)
    spec: 0
    limit: 0
    unit: mismatches
    sense: max
    corners: [[layout, layout]]
    kind: binding
  # ---- the array's blocks, signed off alone (each block a corner: spec `blocks`) ----
  block_drc_klayout:
    what: kit KLayout deck (feol, beol, offgrid, floating_met) on each block alone
    spec: 0
    limit: 0
    unit: errors
    sense: max
    corners: [[block, array_default], [block, array_all_levels], [block, array_checkerboard], [block, array_level1], [block, array_level3], [block, row_decoder]]
    kind: binding
    measured_on: [cell_array, row_decoder]
  block_drc_magic:
    what: Magic drc(full) on each block alone
    spec: 0
    limit: 0
    unit: errors
    sense: max
    corners: [[block, array_default], [block, array_all_levels], [block, array_checkerboard], [block, array_level1], [block, array_level3], [block, row_decoder]]
    kind: binding
    measured_on: [cell_array, row_decoder]
  block_lvs_mismatches:
    what: netgen LVS of each block alone with pins and device sizes (0 = unique match, no property errors, ports in the interface's order)
    spec: 0
    limit: 0
    unit: mismatches
    sense: max
    corners: [[block, array_default], [block, array_all_levels], [block, array_checkerboard], [block, array_level1], [block, array_level3], [block, row_decoder]]
    kind: binding
    measured_on: [cell_array, row_decoder]
  # ---- the array's blocks on their benches (design rows: docs/access_budget.md) ----
  bitline_c_level3:
    what: "largest bitline C of the cell array drawn from the all-level-3 image (agquar/benches/bitline_c.py: each bitline's charge over a 0.5 -> 0.7 V ramp at its pin, word lines at 0, the other bitlines held; extracted R+C at the corner's interconnect corner, junctions from the kit's model).  Limit: the bitline C the read benches assume (timing.c_bl_ff)"
    spec: null
    limit: null
    derive: {sizes: [timing, c_bl_ff]}
    unit: fF
    sense: max
    corners: pvt
    kind: design
    measured_on: [cell_array]
  bitline_c_level1:
    what: "largest bitline C of the cell array drawn from the all-level-1 image (as bitline_c_level3)"
    spec: null
    limit: null
    derive: {sizes: [timing, c_bl_ff]}
    unit: fF
    sense: max
    corners: pvt
    kind: design
    measured_on: [cell_array]
  bitline_c_checkerboard:
    what: "largest bitline C of the cell array drawn from the checkerboard image (as bitline_c_level3)"
    spec: null
    limit: null
    derive: {sizes: [timing, c_bl_ff]}
    unit: fF
    sense: max
    corners: pvt
    kind: design
    measured_on: [cell_array]
  wordline_rc:
    what: "word-line RC of the cell array (all-level-3 image, R+C extraction; agquar/benches/wordline_rc.py): each word line's pin driven by a timing.edge step, the pin's 50 % to its far end's 90 % (the cell gate farthest from the pin by resistance), the slowest word line.  Limit: a tenth of the word line to sense enable wait (timing.wl_to_sae / 10)"
    spec: null
    limit: null
    derive: {sizes: [timing, wl_to_sae], divide: 10}
    unit: ns
    sense: max
    corners: pvt
    kind: design
    measured_on: [cell_array]
  decoder_delay:
    what: "row decoder delay: a row address pin's 50 % to the selected word line's far end 90 % (extracted decoder driving the extracted all-level-3 array, wl_en high; agquar/benches/decoder_timing.py), the slowest address change.  Limit: the precharge phase (timing.precharge), in which the address must be decoded"
    spec: null
    limit: null
    derive: {sizes: [timing, precharge]}
    unit: ns
    sense: max
    corners: pvt
    kind: design
    measured_on: [row_decoder]
  wordline_glitch:
    what: "largest excursion from 0 V of an unselected word line at the decoder's output over a read sequence (agquar/benches/decoder_timing.py, protocol phase: the row address moves while wl_en is low, wl_en rises a setup time later), every step and line.  Limit: wordline.glitch_mv"
    spec: null
    limit: null
    derive: {spec: [wordline, glitch_mv]}
    unit: mV
    sense: max
    corners: pvt
    kind: design
    measured_on: [row_decoder]
  # ---- Use case 4: proof by failure (1 = the named check caught the planted fault) ----
  fault_level2_as_level1:
    what: one level-2 cell drawn at level-1 width, caught by the pattern test
    spec: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[tt, 27]]
    kind: binding
  fault_mid_ref_double_w:
    what: middle reference doubled in W, caught by the margin row
    spec: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[tt, 27]]
    kind: binding
  fault_bitlines_shorted:
    what: two bitlines shorted in layout, caught by LVS
    spec: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[layout, layout]]
    kind: binding
  fault_net_open:
    what: a net opened in layout, caught by LVS
    spec: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[layout, layout]]
    kind: binding
  fault_poly_spacing:
    what: a poly spacing cut, caught by DRC
    spec: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[layout, layout]]
    kind: binding
  fault_w_past_tolerance:
    what: one device's drawn W just past netgen's W tolerance, caught by LVS alone (DRC clean)
    spec: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[layout, layout]]
    kind: binding
  fault_l_past_tolerance:
    what: one device's drawn L just past netgen's L tolerance, caught by LVS alone (DRC clean)
    spec: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[layout, layout]]
    kind: binding
  fault_ports_swapped:
    what: two ports swapped on the schematic's .subckt line, caught by LVS alone (DRC clean)
    spec: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[layout, layout]]
    kind: binding
  # the array's blocks' own faults (tests/faults/blocks/); the rows above take the blocks'
  # figures too, each stamped with the block's object
  fault_wrong_level_cell:
    what: one level-2 cell of the cell array drawn at the level-1 width, caught by LVS on W (DRC clean)
    spec: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[layout, layout]]
    kind: binding
    measured_on: [cell_array]
  fault_wordline_pins_swapped:
    what: two word-line pins of the row decoder swapped in layout, caught by LVS
    spec: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[layout, layout]]
    kind: binding
    measured_on: [row_decoder]
  fault_replica_half:
    what: sense-enable replica shortened by half, caught by the access row or the pattern test
    spec: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[tt, 27]]
    kind: binding
  # ---- stretch rows: measured and printed, gate nothing ----
  area_saving:
    what: area per bit against a one-bit-per-cell ROM from the same generator, with periphery
    spec: null
    limit: null
    unit: "%"
    sense: min
    corners: [[layout, layout]]
    kind: stretch
  read_at_1v0:
    what: words read back wrong at 1.0 V supply
    spec: 0
    limit: 0
    unit: words
    sense: max
    corners: [[tt, 27]]
    kind: stretch

# Everything else the specification asks to be built, each with the files that show it exists
# ({process} and {temp} expand over every corner).  An item whose files are missing stands on the
# not-yet-met list; tests/test_spec_check.py fails if one leaves the list before its files exist.
inventory:
  array_16x16:        {kind: block, what: "16x16-cell array drawn from a hex image (Use case 1)", evidence: [agquar/array/array16.py]}
  row_decoder:        {kind: block, what: "row decoder driving the 16 word lines", evidence: [agquar/array/row_decoder.py]}
  wake_sequencer:     {kind: block, what: "wake sequencer (Verilog control)", evidence: [agquar/control/wake_seq.v]}
  power_switch:       {kind: block, what: "pfet_01v8_lvt power switch, L >= 0.35", evidence: [agquar/cells/power_switch.py]}
  replica_sae:        {kind: block, what: "replica-timed sense enable", evidence: [agquar/cells/replica.py]}
  control_icarus:     {kind: bench, what: "control logic (wake, address decode, precharge, sense enable) tested alone in Icarus", evidence: [agquar/control/tb_control.v]}
  dcosim_run:         {kind: bench, what: "ngspice d_cosim (Verilator) run of the control logic with the transistor-level read path", evidence: [agquar/benches/dcosim.py]}
  lef:                {kind: deliverable, what: LEF view, evidence: [views/agquar_rom.lef]}
  liberty:            {kind: deliverable, what: Liberty per corner, evidence: ["views/agquar_rom_{process}_{temp}C.lib"]}
  behavioural_verilog: {kind: deliverable, what: "behavioural Verilog model that reads the same image", evidence: [views/agquar_rom.v]}
  datasheet:          {kind: deliverable, what: datasheet, evidence: [docs/datasheet.md]}
  image_all_levels:   {kind: image, what: "all-level image, read back after extraction", evidence: [tests/cases/all_levels.hex]}
  image_checkerboard: {kind: image, what: "checkerboard image, read back after extraction", evidence: [tests/cases/checkerboard.hex]}
  next_nand_string:   {kind: next_release, what: "NAND-string cell variant with in-string select transistors", evidence: [agquar/cells/nand_string.py]}
  next_banked_tables: {kind: next_release, what: "bank of tables sharing one bitline pull-up through enable transistors", evidence: [agquar/array/bank.py]}
  next_otp:           {kind: next_release, what: "OTP option", evidence: [agquar/cells/otp.py]}
