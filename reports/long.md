# Long form: 9 corners, 40 Monte Carlo seeds

Run e20e614bfde8, image `spine.hex` (sha256 7b2286b7dd38), measured on the slice. Run time 36.7 min on 8 cores with 8 workers (minutes: build 0.0, drc 0.1, lvs 0.0, pex 0.1, bench 4.2, mc 31.4, model 0.6, faults 0.4).

## Binding and stretch rows at every corner (worst corner named; '-' where every corner gives the same figure)

| row | limit | tt/-40 | tt/27 | tt/125 | ss/-40 | ss/27 | ss/125 | ff/-40 | ff/27 | ff/125 | worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pattern_errors | max 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - |
| wake_time | max 200 | - | - | - | - | - | - | - | - | - | - |
| access_time | max 25 | 3.509 | 3.556 | 3.639 | 4.698 | 4.64 | 4.623 | 2.805 | 2.871 | 3.012 | ss/-40 |
| energy_per_word | max 10 | 10.02 MISS | 9.65 | 9.344 | 8.949 | 8.693 | 8.377 | 11.08 MISS | 10.6 MISS | 10.46 MISS | ff/-40 |
| margin | min 20 | 56.05 | 27.84 | -6.425 MISS | 49.22 | 19.61 MISS | -34.99 MISS | 43.49 | 35.28 | 13.65 MISS | ss/125 |
| mc_read_errors | max 0 | 0 | 0 | 0 | 0 | 0 | 12 MISS | 0 | 0 | 0 | ss/125 |
| liberty_access_error | max 10 | - | - | - | - | - | - | - | - | - | - |
| liberty_setup_error | max 10 | - | - | - | - | - | - | - | - | - | - |
| model_level_error | max 15 | 4.817 | 4.886 | 1.792 | 6.548 | 3.202 | 2.755 | 4.843 | 3.495 | 2.395 | ss/-40 |

## Spec table and the not-yet-met list

Run e20e614bfde8 (long form), image tests/cases/spine.hex (sha256 7b2286b7dd38)

| row | corner | on | measured | limit | brief | unit | margin | status |
|---|---|---|---|---|---|---|---|---|
| pattern_errors | ff/-40 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| pattern_errors | ff/125 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| pattern_errors | ff/27 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| pattern_errors | ss/-40 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| pattern_errors | ss/125 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| pattern_errors | ss/27 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| pattern_errors | tt/-40 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| pattern_errors | tt/125 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| pattern_errors | tt/27 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| wake_time | - | - | - | max 200 | 200 | ns | - | not measured |
| access_time | ff/-40 | slice | 2.805 | max 25 | 25 | ns | 22.19 | ok |
| access_time | ff/125 | slice | 3.012 | max 25 | 25 | ns | 21.99 | ok |
| access_time | ff/27 | slice | 2.871 | max 25 | 25 | ns | 22.13 | ok |
| access_time | ss/-40 | slice | 4.698 | max 25 | 25 | ns | 20.3 | ok |
| access_time | ss/125 | slice | 4.623 | max 25 | 25 | ns | 20.38 | ok |
| access_time | ss/27 | slice | 4.64 | max 25 | 25 | ns | 20.36 | ok |
| access_time | tt/-40 | slice | 3.509 | max 25 | 25 | ns | 21.49 | ok |
| access_time | tt/125 | slice | 3.639 | max 25 | 25 | ns | 21.36 | ok |
| access_time | tt/27 | slice | 3.556 | max 25 | 25 | ns | 21.44 | ok |
| energy_per_word | ff/-40 | slice | 11.08 | max 10 | 10 | pJ | -1.077 | MISS |
| energy_per_word | ff/125 | slice | 10.46 | max 10 | 10 | pJ | -0.463 | MISS |
| energy_per_word | ff/27 | slice | 10.6 | max 10 | 10 | pJ | -0.6048 | MISS |
| energy_per_word | ss/-40 | slice | 8.949 | max 10 | 10 | pJ | 1.051 | ok |
| energy_per_word | ss/125 | slice | 8.377 | max 10 | 10 | pJ | 1.623 | ok |
| energy_per_word | ss/27 | slice | 8.693 | max 10 | 10 | pJ | 1.307 | ok |
| energy_per_word | tt/-40 | slice | 10.02 | max 10 | 10 | pJ | -0.02115 | MISS |
| energy_per_word | tt/125 | slice | 9.344 | max 10 | 10 | pJ | 0.656 | ok |
| energy_per_word | tt/27 | slice | 9.65 | max 10 | 10 | pJ | 0.3497 | ok |
| gated_leakage | - | - | - | max 100 | 100 | nA | - | not measured |
| margin | ff/-40 | slice | 43.49 | min 20 | 20 | mV | 23.49 | ok |
| margin | ff/125 | slice | 13.65 | min 20 | 20 | mV | -6.346 | MISS |
| margin | ff/27 | slice | 35.28 | min 20 | 20 | mV | 15.28 | ok |
| margin | ss/-40 | slice | 49.22 | min 20 | 20 | mV | 29.22 | ok |
| margin | ss/125 | slice | -34.99 | min 20 | 20 | mV | -54.99 | MISS |
| margin | ss/27 | slice | 19.61 | min 20 | 20 | mV | -0.3942 | MISS |
| margin | tt/-40 | slice | 56.05 | min 20 | 20 | mV | 36.05 | ok |
| margin | tt/125 | slice | -6.425 | min 20 | 20 | mV | -26.43 | MISS |
| margin | tt/27 | slice | 27.84 | min 20 | 20 | mV | 7.842 | ok |
| mc_read_errors | ff/-40 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| mc_read_errors | ff/125 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| mc_read_errors | ff/27 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| mc_read_errors | ss/-40 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| mc_read_errors | ss/125 | slice | 12 | max 0 | 0 | errors | -12 | MISS |
| mc_read_errors | ss/27 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| mc_read_errors | tt/-40 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| mc_read_errors | tt/125 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| mc_read_errors | tt/27 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| liberty_access_error | - | - | - | max 10 | 10 | % | - | not measured |
| liberty_setup_error | - | - | - | max 10 | 10 | % | - | not measured |
| model_level_error | ff/-40 | slice | 4.843 | max 15 | 15 | % | 10.16 | ok |
| model_level_error | ff/125 | slice | 2.395 | max 15 | 15 | % | 12.61 | ok |
| model_level_error | ff/27 | slice | 3.495 | max 15 | 15 | % | 11.5 | ok |
| model_level_error | ss/-40 | slice | 6.548 | max 15 | 15 | % | 8.452 | ok |
| model_level_error | ss/125 | slice | 2.755 | max 15 | 15 | % | 12.24 | ok |
| model_level_error | ss/27 | slice | 3.202 | max 15 | 15 | % | 11.8 | ok |
| model_level_error | tt/-40 | slice | 4.817 | max 15 | 15 | % | 10.18 | ok |
| model_level_error | tt/125 | slice | 1.792 | max 15 | 15 | % | 13.21 | ok |
| model_level_error | tt/27 | slice | 4.886 | max 15 | 15 | % | 10.11 | ok |
| drc_errors_klayout | layout | slice | 0 | max 0 | 0 | errors | 0 | ok |
| drc_errors_magic | layout | slice | 0 | max 0 | 0 | errors | 0 | ok |
| lvs_mismatches | layout | slice | 0 | max 0 | 0 | mismatches | 0 | ok |
| fault_level2_as_level1 | tt/27 | slice | 1 | min 1 | 1 | caught | 0 | ok |
| fault_mid_ref_double_w | tt/27 | slice | 1 | min 1 | 1 | caught | 0 | ok |
| fault_bitlines_shorted | layout | slice | 1 | min 1 | 1 | caught | 0 | ok |
| fault_net_open | layout | slice | 1 | min 1 | 1 | caught | 0 | ok |
| fault_poly_spacing | layout | slice | 1 | min 1 | 1 | caught | 0 | ok |
| fault_replica_half | - | - | - | min 1 | 1 | caught | - | not measured |
| area_saving | - | - | - | min - | - | % | - | unmeasured |
| read_at_1v0 | - | - | - | max 0 | 0 | words | - | unmeasured |

Not yet met (the one list; no release while it holds an entry):
- pattern_errors (missing, worst 0 words at tt/-40 on slice): counts only on the 16x16 array, not built yet; the 4x2 slice reads every word right at all nine corners (no mismatch, R+C, drawn drivers)
- wake_time (missing): wake sequencer and power switch not built yet
- energy_per_word (miss, worst 11.08 pJ at ff/-40 on slice): slice, every supply counted (array vdd, drawn drivers 1.6-1.7 pJ, inputs): 11.08 pJ at ff/-40, 10.60 ff/27, 10.46 ff/125, 10.02 tt/-40; the word line stays on a fixed time (replica issue)
- gated_leakage (missing): power switch not built yet
- margin (miss, worst -34.99 mV at ss/125 on slice): slice, 40 seeds, clocked comparator offset: -35.0 mV at ss/125, -6.4 at tt/125, 13.7 at ff/125, 19.6 at ss/27 (seed 22's ref_r01 comparator trips at -64 mV at ss/125); in-situ offset is the comparator issue
- mc_read_errors (miss, worst 12 errors at ss/125 on slice): slice, 40 seeds: 12 wrong reads of 320 at ss/125, none at the other 8 corners; comparator issue (reads that must reverse the previous decision)
- liberty_access_error (missing): Liberty views not built yet
- liberty_setup_error (missing): Liberty views not built yet
- fault_replica_half (missing): replica-timed sense enable not built yet
- area_saving (unmeasured): stretch: needs the 16x16 array and a one-bit-per-cell build of the same generator
- read_at_1v0 (unmeasured): stretch: 1.0 V read bench not built yet
- array_16x16 (not built): only the 4x2 slice is drawn
- row_decoder (not built): the slice's word lines are driven by drawn inverter chains from bench logic inputs; no address decoder yet
- wake_sequencer (not built): no Verilog control yet
- power_switch (not built): not drawn yet
- replica_sae (not built): sense enable is a fixed bench delay
- control_icarus (not built): no Verilog control yet
- dcosim_run (not built): no Verilog control yet
- lef (not built): hand-over views not built yet
- liberty (not built): hand-over views not built yet
- behavioural_verilog (not built): hand-over views not built yet
- datasheet (not built): hand-over views not built yet
- image_all_levels (not built): needs the 16x16 array
- image_checkerboard (not built): needs the 16x16 array
- next_nand_string (not built): next release
- next_banked_tables (not built): next release
- next_otp (not built): next release
