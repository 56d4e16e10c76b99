# Long form: 9 corners, 40 Monte Carlo seeds

Run 584e557fb622, image `spine.hex` (sha256 7b2286b7dd38), measured on the slice. Run time 17.4 min on 6 cores with 6 workers (minutes: build 0.0, drc 0.1, lvs 0.0, pex 0.0, bench 3.5, mc 11.3, model 0.8, faults 1.7).

## Binding and stretch rows at every corner (worst corner named; '-' where every corner gives the same figure)

| row | limit | tt/-40 | tt/27 | tt/125 | ss/-40 | ss/27 | ss/125 | ff/-40 | ff/27 | ff/125 | worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pattern_errors | max 0 | 0 | 0 | 0 | 0 | 0 | 1 MISS | 0 | 0 | 0 | ss/125 |
| wake_time | max 200 | - | - | - | - | - | - | - | - | - | - |
| access_time | max 25 | 4.144 | 4.115 | 4.108 | 5.626 | 5.433 | 5.308 | 3.192 | 3.232 | 3.299 | ss/-40 |
| energy_per_word | max 10 | 9.434 | 8.954 | 8.399 | 8.532 | 8.104 | 7.288 | 10.35 MISS | 9.754 | 9.147 | ff/-40 |
| margin | min 20 | 45.31 | 31.3 | 5.489 MISS | 46.57 | 15.16 MISS | -19.23 MISS | 48.15 | 40.58 | 23.35 | ss/125 |
| mc_read_errors | max 0 | 4 MISS | 1 MISS | 17 MISS | 4 MISS | 7 MISS | 50 MISS | 0 | 0 | 4 MISS | ss/125 |
| liberty_access_error | max 10 | - | - | - | - | - | - | - | - | - | - |
| liberty_setup_error | max 10 | - | - | - | - | - | - | - | - | - | - |
| model_level_error | max 15 | 4.817 | 4.886 | 1.792 | 6.548 | 3.202 | 2.755 | 4.843 | 3.495 | 2.395 | ss/-40 |

## Spec table and the not-yet-met list

Run 584e557fb622 (long form), image tests/cases/spine.hex (sha256 7b2286b7dd38)

| row | corner | on | measured | limit | brief | unit | margin | status |
|---|---|---|---|---|---|---|---|---|
| pattern_errors | ff/-40 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| pattern_errors | ff/125 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| pattern_errors | ff/27 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| pattern_errors | ss/-40 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| pattern_errors | ss/125 | slice | 1 | max 0 | 0 | words | -1 | not counted |
| pattern_errors | ss/27 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| pattern_errors | tt/-40 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| pattern_errors | tt/125 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| pattern_errors | tt/27 | slice | 0 | max 0 | 0 | words | 0 | not counted |
| wake_time | - | - | - | max 200 | 200 | ns | - | not measured |
| access_time | ff/-40 | slice | 3.192 | max 25 | 25 | ns | 21.81 | ok |
| access_time | ff/125 | slice | 3.299 | max 25 | 25 | ns | 21.7 | ok |
| access_time | ff/27 | slice | 3.232 | max 25 | 25 | ns | 21.77 | ok |
| access_time | ss/-40 | slice | 5.626 | max 25 | 25 | ns | 19.37 | ok |
| access_time | ss/125 | slice | 5.308 | max 25 | 25 | ns | 19.69 | ok |
| access_time | ss/27 | slice | 5.433 | max 25 | 25 | ns | 19.57 | ok |
| access_time | tt/-40 | slice | 4.144 | max 25 | 25 | ns | 20.86 | ok |
| access_time | tt/125 | slice | 4.108 | max 25 | 25 | ns | 20.89 | ok |
| access_time | tt/27 | slice | 4.115 | max 25 | 25 | ns | 20.89 | ok |
| energy_per_word | ff/-40 | slice | 10.35 | max 10 | 10 | pJ | -0.3472 | MISS |
| energy_per_word | ff/125 | slice | 9.147 | max 10 | 10 | pJ | 0.8531 | ok |
| energy_per_word | ff/27 | slice | 9.754 | max 10 | 10 | pJ | 0.2456 | ok |
| energy_per_word | ss/-40 | slice | 8.532 | max 10 | 10 | pJ | 1.468 | ok |
| energy_per_word | ss/125 | slice | 7.288 | max 10 | 10 | pJ | 2.712 | ok |
| energy_per_word | ss/27 | slice | 8.104 | max 10 | 10 | pJ | 1.896 | ok |
| energy_per_word | tt/-40 | slice | 9.434 | max 10 | 10 | pJ | 0.5657 | ok |
| energy_per_word | tt/125 | slice | 8.399 | max 10 | 10 | pJ | 1.601 | ok |
| energy_per_word | tt/27 | slice | 8.954 | max 10 | 10 | pJ | 1.046 | ok |
| gated_leakage | - | - | - | max 100 | 100 | nA | - | not measured |
| margin | ff/-40 | slice | 48.15 | min 20 | 20 | mV | 28.15 | ok |
| margin | ff/125 | slice | 23.35 | min 20 | 20 | mV | 3.347 | ok |
| margin | ff/27 | slice | 40.58 | min 20 | 20 | mV | 20.58 | ok |
| margin | ss/-40 | slice | 46.57 | min 20 | 20 | mV | 26.57 | ok |
| margin | ss/125 | slice | -19.23 | min 20 | 20 | mV | -39.23 | MISS |
| margin | ss/27 | slice | 15.16 | min 20 | 20 | mV | -4.837 | MISS |
| margin | tt/-40 | slice | 45.31 | min 20 | 20 | mV | 25.31 | ok |
| margin | tt/125 | slice | 5.489 | min 20 | 20 | mV | -14.51 | MISS |
| margin | tt/27 | slice | 31.3 | min 20 | 20 | mV | 11.3 | ok |
| mc_read_errors | ff/-40 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| mc_read_errors | ff/125 | slice | 4 | max 0 | 0 | errors | -4 | MISS |
| mc_read_errors | ff/27 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| mc_read_errors | ss/-40 | slice | 4 | max 0 | 0 | errors | -4 | MISS |
| mc_read_errors | ss/125 | slice | 50 | max 0 | 0 | errors | -50 | MISS |
| mc_read_errors | ss/27 | slice | 7 | max 0 | 0 | errors | -7 | MISS |
| mc_read_errors | tt/-40 | slice | 4 | max 0 | 0 | errors | -4 | MISS |
| mc_read_errors | tt/125 | slice | 17 | max 0 | 0 | errors | -17 | MISS |
| mc_read_errors | tt/27 | slice | 1 | max 0 | 0 | errors | -1 | MISS |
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
- pattern_errors (missing, worst 1 words at ss/125 on slice): counts only on the 16x16 array, not built yet; the 4x2 slice reads 1 of 8 words wrong at ss/125 with no mismatch (gap 13.9 mV at the fixed 1.0 ns sense instant; replica issue)
- wake_time (missing): wake sequencer and power switch not built yet
- energy_per_word (miss, worst 10.35 pJ at ff/-40 on slice): slice: 10.35 pJ at ff/-40 (9.75 at ff/27); the word line stays on a fixed 2 ns (replica issue); supplies other than vdd not counted yet (measuring issue)
- gated_leakage (missing): power switch not built yet
- margin (miss, worst -19.23 mV at ss/125 on slice): slice, 40 seeds: -19.2 mV at ss/125, 5.5 at tt/125, 15.2 at ss/27 (comparator-alone sigma; in-situ offset is the comparator issue)
- mc_read_errors (miss, worst 50 errors at ss/125 on slice): slice, 40 seeds: wrong reads at 7 of 9 corners, 87 of 2,880 (ss/125 50, tt/125 17, ss/27 7); comparator and replica issues
- liberty_access_error (missing): Liberty views not built yet
- liberty_setup_error (missing): Liberty views not built yet
- fault_replica_half (missing): replica-timed sense enable not built yet
- area_saving (unmeasured): stretch: needs the 16x16 array and a one-bit-per-cell build of the same generator
- read_at_1v0 (unmeasured): stretch: 1.0 V read bench not built yet
- array_16x16 (not built): only the 4x2 slice is drawn
- row_decoder (not built): the slice's word lines are bench sources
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
