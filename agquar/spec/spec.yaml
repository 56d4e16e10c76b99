# The client's table of figures (../shared/brief.md), as data.  One source of truth for every limit.
#   brief   : the brief's figure, printed beside the limit in force forever
#   limit   : the limit in force; equal to brief until the first-milestone hand analysis revises it
#             once, by a factor of 2 at most (see docs/hand_analysis.md for any revision)
#   sense   : max (measured <= limit) or min (measured >= limit)
#   corners : where the row is checked; "pvt" = every process x temperature below
#   kind    : binding rows gate CI (or sit on the not-yet-met list); stretch rows print only
released: false          # from the first release on, the not-yet-met list must be empty

supply_v: 1.2
processes: [tt, ss, ff]
temperatures_c: [-40, 27, 125]
# The CI short form of every bench: typical and two extremes.
short_corners: [[tt, 27], [ss, -40], [ff, 125]]
# Interconnect corner paired with each device corner for post-extraction benches: slow devices see
# the largest wire R and C, fast devices the smallest.  The factors scale Magic's (nominal)
# extraction; they come from the kit's OpenRCX tables (libs.tech/openlane/rules.openrcx.sky130A.
# {min,nom,max}.calibre): met1/met2 total C at minimum pitch spans 0.89-0.92x and 1.07-1.13x of
# nominal, metal R 0.75x and 1.33x.
rc_corners: {tt: nom, ss: max, ff: min}
rc_scale:
  nom: {c: 1.0, r: 1.0}
  max: {c: 1.1, r: 1.33}
  min: {c: 0.9, r: 0.75}
monte_carlo: {seeds_long: 40, seeds_short: 8, first_seed: 1}

rows:
  # ---- Use case 1: read a programmed image ----
  pattern_errors:
    what: words read back different from the image, extracted slice, transistor level
    brief: 0
    limit: 0
    unit: words
    sense: max
    corners: pvt
    kind: binding
  # ---- Use case 2: wake and read (binding figures) ----
  wake_time:
    what: switch-on to first valid word
    brief: 200
    limit: 200
    unit: ns
    sense: max
    corners: pvt
    kind: binding
  access_time:
    what: word line to latched data
    brief: 25
    limit: 25
    unit: ns
    sense: max
    corners: pvt
    kind: binding
  energy_per_word:
    what: energy per 16-bit word read
    brief: 10
    limit: 10
    unit: pJ
    sense: max
    corners: pvt
    kind: binding
  gated_leakage:
    what: supply current with the power switch off
    brief: 100
    limit: 100
    unit: nA
    sense: max
    corners: [[tt, 27]]
    kind: binding
  margin:
    what: smallest level-to-reference gap minus 3 sigma of comparator offset (40-seed MC)
    brief: 20
    limit: 20
    unit: mV
    sense: min
    corners: pvt
    kind: binding
  mc_read_errors:
    what: read errors across the fixed-seed Monte Carlo runs
    brief: 0
    limit: 0
    unit: errors
    sense: max
    corners: pvt
    kind: binding
  # ---- Use case 3: hand-over ----
  liberty_access_error:
    what: Liberty access entry against an independent ngspice run
    brief: 10
    limit: 10
    unit: "%"
    sense: max
    corners: pvt
    kind: binding
  liberty_setup_error:
    what: Liberty setup entry against an independent ngspice run
    brief: 10
    limit: 10
    unit: "%"
    sense: max
    corners: pvt
    kind: binding
  model_level_error:
    what: numpy cell-current model against ngspice, worst level voltage error
    brief: 15
    limit: 15
    unit: "%"
    sense: max
    corners: pvt
    kind: binding
  # ---- sign-off gates ----
  drc_errors_klayout:
    what: kit KLayout deck (feol, beol, offgrid, floating_met) on the whole slice
    brief: 0
    limit: 0
    unit: errors
    sense: max
    corners: [[layout, layout]]
    kind: binding
  drc_errors_magic:
    what: Magic drc(full) on the whole slice
    brief: 0
    limit: 0
    unit: errors
    sense: max
    corners: [[layout, layout]]
    kind: binding
  lvs_mismatches:
    what: netgen LVS with pins and device sizes (0 = unique match, no property errors)
    brief: 0
    limit: 0
    unit: mismatches
    sense: max
    corners: [[layout, layout]]
    kind: binding
  # ---- Use case 4: proof by failure (1 = the named check caught the planted fault) ----
  fault_level2_as_level1:
    what: one level-2 cell drawn at level-1 width, caught by the pattern test
    brief: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[tt, 27]]
    kind: binding
  fault_mid_ref_double_w:
    what: middle reference doubled in W, caught by the margin row
    brief: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[tt, 27]]
    kind: binding
  fault_bitlines_shorted:
    what: two bitlines shorted in layout, caught by LVS
    brief: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[layout, layout]]
    kind: binding
  fault_net_open:
    what: a net opened in layout, caught by LVS
    brief: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[layout, layout]]
    kind: binding
  fault_poly_spacing:
    what: a poly spacing cut, caught by DRC
    brief: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[layout, layout]]
    kind: binding
  fault_replica_half:
    what: sense-enable replica shortened by half, caught by the access row or the pattern test
    brief: 1
    limit: 1
    unit: caught
    sense: min
    corners: [[tt, 27]]
    kind: binding
  # ---- stretch rows: measured and printed, gate nothing ----
  area_saving:
    what: area per bit against a one-bit-per-cell ROM from the same generator, with periphery
    brief: null
    limit: null
    unit: "%"
    sense: min
    corners: [[layout, layout]]
    kind: stretch
  read_at_1v0:
    what: words read back wrong at 1.0 V supply
    brief: 0
    limit: 0
    unit: words
    sense: max
    corners: [[tt, 27]]
    kind: stretch
