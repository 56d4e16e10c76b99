# THE one list of what is not met or not built yet (brief: no release while it holds an entry).
# CI prints it.  Each entry names a spec row (`row:`) or an inventory item of spec.yaml (`item:`)
# and says why, with the best figure and its corner where one was measured.
# agquar/spec/check.py fails CI when a binding row misses and is not here, when a row here passes
# now (take it off), and when an item's files do not exist and it is not here.

# ---- rows measured short of their limit (figures: reports/long.md, the long form) ----
- {row: pattern_errors, why: "counts only on the 16x16 array, not built yet; the 4x2 slice reads 1 of 8 words wrong at ss/125 with no mismatch (gap 13.9 mV at the fixed 1.0 ns sense instant; replica issue)"}
- {row: mc_read_errors, why: "slice, 40 seeds: wrong reads at 7 of 9 corners, 87 of 2,880 (ss/125 50, tt/125 17, ss/27 7); comparator and replica issues"}
- {row: margin, why: "slice, 40 seeds: -19.2 mV at ss/125, 5.5 at tt/125, 15.2 at ss/27 (comparator-alone sigma; in-situ offset is the comparator issue)"}
- {row: energy_per_word, why: "slice: 10.35 pJ at ff/-40 (9.75 at ff/27); the word line stays on a fixed 2 ns (replica issue); supplies other than vdd not counted yet (measuring issue)"}
# ---- rows with no measurement yet (their blocks are not built) ----
- {row: wake_time, why: "wake sequencer and power switch not built yet"}
- {row: gated_leakage, why: "power switch not built yet"}
- {row: liberty_access_error, why: "Liberty views not built yet"}
- {row: liberty_setup_error, why: "Liberty views not built yet"}
- {row: fault_replica_half, why: "replica-timed sense enable not built yet"}
# ---- stretch rows: measured and printed, not measured yet ----
- {row: area_saving, why: "stretch: needs the 16x16 array and a one-bit-per-cell build of the same generator"}
- {row: read_at_1v0, why: "stretch: 1.0 V read bench not built yet"}
# ---- blocks, benches, deliverables and images of the brief not built yet ----
- {item: array_16x16, why: "only the 4x2 slice is drawn"}
- {item: row_decoder, why: "the slice's word lines are bench sources"}
- {item: wake_sequencer, why: "no Verilog control yet"}
- {item: power_switch, why: "not drawn yet"}
- {item: replica_sae, why: "sense enable is a fixed bench delay"}
- {item: control_icarus, why: "no Verilog control yet"}
- {item: dcosim_run, why: "no Verilog control yet"}
- {item: lef, why: "hand-over views not built yet"}
- {item: liberty, why: "hand-over views not built yet"}
- {item: behavioural_verilog, why: "hand-over views not built yet"}
- {item: datasheet, why: "hand-over views not built yet"}
- {item: image_all_levels, why: "needs the 16x16 array"}
- {item: image_checkerboard, why: "needs the 16x16 array"}
- {item: next_nand_string, why: "next release"}
- {item: next_banked_tables, why: "next release"}
- {item: next_otp, why: "next release"}
