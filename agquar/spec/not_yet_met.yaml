# THE one list of what is not met or not built yet (the statement of work: no release while it
# holds an entry).
# CI prints it.  Each entry names a spec row (`row:`) or an inventory item of spec.yaml (`item:`)
# and says why, with the best figure and its corner where one was measured.
# agquar/spec/check.py fails CI when a binding row misses and is not here, when a row here passes
# now (take it off), and when an item's files do not exist and it is not here.

# ---- rows measured short of their limit (figures: reports/long.md, the long form) ----
- {row: pattern_errors, why: "counts only on the 16x16 array, not built yet; the 4x2 slice reads every word right at all nine corners (long form, run 80491f114136: no mismatch, R+C, drawn drivers)"}
- {row: mc_read_errors, why: "slice, long form (run 80491f114136: 9 corners, 40 seeds; the same in run 5f4416ddd659): 2 wrong reads of 320 at ss/125, none at the other 8 corners; the lines have not settled at the sense instant there: with sae 3.5 ns after the word line instead of 1.8 (what-if late_sense, run 958d1eef3a3f) ss/125 and tt/125 read all 40 seeds right (docs/comparators.md); replica-timed sense enable not built yet"}
- {row: margin, why: "slice, in situ, long form (run 80491f114136, 40 seeds, every trip point at a bracket end bisected again over a wider bracket; none left at an end): -4.3 mV at ss/125 and 17.6 mV at tt/125, 28-59 mV elsewhere; worst pair ref_r01 reading level 0 at every corner but tt/-40 (ss/125: smallest gap 47.6 mV, mean offset -18.3, sigma 11.2 mV). The previous long form (run 5f4416ddd659, before the re-bisection) gave -2.2 mV at ss/125. Sensed 3.5 ns after the word line (what-if late_sense, run 958d1eef3a3f): 36.4 mV at ss/125, 48.4 at tt/125, so the lines have not settled at 1.8 ns; replica-timed sense enable not built yet"}
- {row: energy_per_word, why: "slice, every supply counted, long form (run 80491f114136): 15.9 pJ (ss/125) to 21.7 pJ (ff/-40), a miss at all nine corners; the comparators' preamps (biased while rwl is on), the two-stage sae chain and the 1.8 ns wait from word line to sae added about 6-10 pJ to the 11.1 pJ the previous comparators took at ff/-40 (run e20e614bfde8); the word line stays on a fixed time (replica-timed sense enable not built yet)"}
- {row: cmp_decision_time, why: "in situ, nominal, 5 mV past the trip point, long form (run 80491f114136): 1.03 ns (ff/-40) to 2.18 ns (ss/125) against 1.0 ns (sae_width 1.5 / 1.5), a miss at all nine corners. Three attempts (make whatif; docs/comparators.md): SR latch and output 2x 1.98 ns at ss/125 (run 1f91311fd5cf), and the regeneration loop 2x 1.87 (0e7779920db6), and the latch input pair and tail 2x 1.70, the best, with kickback 19-23 mV (90cb617e6571). Cause test: with the comparators' wire C taken out of the extraction the same design decides in 0.44-0.86 ns (cmp_no_wire, run bb62bb37d6d5); a compact comparator cell not built yet"}
- {row: cmp_kickback, why: "in situ, nominal, long form (run 80491f114136): 11.2 mV (ss/27) to 13.9 mV (ff/-40) against 5 mV, on ref_r01 reading level 0; the three decision-time attempts give 10.5-23.3 mV. With the comparators' wire C taken out of the extraction 2.9-5.0 mV (cmp_no_wire, run bb62bb37d6d5); a compact comparator cell not built yet"}
- {row: bitline_c_level3, why: "the drawn array's all-level-3 bitline (16 cells of W 2.8, drain contacts shared by two cells) holds 27.9 fF (ff/-40) to 33.2 fF (ss/125) at the nine corners of the long form (run 80491f114136, the extraction at each corner's interconnect corner, the kit's junctions), against the 25 fF the read benches on the slice hang on the bitline (timing.c_bl_ff); so the slice's settling, margin and energy at an all-level-3 column are optimistic. The macro's full-height column cut, which carries the drawn bitline, is not built yet"}
# ---- rows with no measurement yet (their blocks are not built) ----
- {row: wake_time, why: "wake sequencer and power switch not built yet"}
- {row: gated_leakage, why: "power switch not built yet"}
- {row: liberty_access_error, why: "Liberty views not built yet"}
- {row: liberty_setup_error, why: "Liberty views not built yet"}
- {row: fault_replica_half, why: "replica-timed sense enable not built yet"}
# ---- stretch rows: measured and printed, not measured yet ----
- {row: area_saving, why: "stretch: needs the 16x16 array and a one-bit-per-cell build of the same generator"}
- {row: read_at_1v0, why: "stretch: 1.0 V read bench not built yet"}
# ---- blocks, benches, deliverables and images of the specification not built yet ----
- {item: array_16x16, why: "the cell array and the row decoder are drawn and signed off as blocks alone (agquar/blocks.py); the macro that joins them with the column mux, the sense channels and the references is not built yet"}
- {item: wake_sequencer, why: "no Verilog control yet"}
- {item: power_switch, why: "not drawn yet"}
- {item: replica_sae, why: "sense enable is a fixed bench delay"}
- {item: control_icarus, why: "no Verilog control yet"}
- {item: dcosim_run, why: "no Verilog control yet"}
- {item: lef, why: "hand-over views not built yet"}
- {item: liberty, why: "hand-over views not built yet"}
- {item: behavioural_verilog, why: "hand-over views not built yet"}
- {item: datasheet, why: "hand-over views not built yet"}
- {item: next_nand_string, why: "next release"}
- {item: next_banked_tables, why: "next release"}
- {item: next_otp, why: "next release"}
