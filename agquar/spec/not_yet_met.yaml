# THE one list of what is not met or not built yet (brief: no release while it holds an entry).
# CI prints it.  Each entry names a spec row (`row:`) or an inventory item of spec.yaml (`item:`)
# and says why, with the best figure and its corner where one was measured.
# agquar/spec/check.py fails CI when a binding row misses and is not here, when a row here passes
# now (take it off), and when an item's files do not exist and it is not here.

# ---- rows measured short of their limit (figures: reports/long.md, the long form) ----
- {row: pattern_errors, why: "counts only on the 16x16 array, not built yet; the 4x2 slice reads every word right at all nine corners (no mismatch, R+C, drawn drivers)"}
- {row: mc_read_errors, why: "slice, 40 seeds: 12 wrong reads of 320 at ss/125, none at the other 8 corners; comparator issue (reads that must reverse the previous decision)"}
- {row: margin, why: "slice, 40 seeds, clocked comparator offset: -35.0 mV at ss/125, -6.4 at tt/125, 13.7 at ff/125, 19.6 at ss/27 (seed 22's ref_r01 comparator trips at -64 mV at ss/125); in-situ offset is the comparator issue"}
- {row: energy_per_word, why: "slice, every supply counted (array vdd, drawn drivers 1.6-1.7 pJ, inputs): 11.08 pJ at ff/-40, 10.60 ff/27, 10.46 ff/125, 10.02 tt/-40; the word line stays on a fixed time (replica issue)"}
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
- {item: row_decoder, why: "the slice's word lines are driven by drawn inverter chains from bench logic inputs; no address decoder yet"}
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
