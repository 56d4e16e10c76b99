# Long form: 9 corners, 40 Monte Carlo seeds

Run b9f8c5a95733, image `spine.hex` (sha256 7b2286b7dd38), measured on the slice. Run time 21.8 min on 8 cores with 8 workers (minutes: build 0.0, drc 0.2, lvs 0.0, pex 0.1, bench 0.6, cmp 1.3, mc 19.1, model 0.1, faults 0.3).

## Binding, design and stretch rows at every corner (worst corner named; '-' where every corner gives the same figure)

| row | limit | tt/-40 | tt/27 | tt/125 | ss/-40 | ss/27 | ss/125 | ff/-40 | ff/27 | ff/125 | worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pattern_errors | max 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - |
| wake_time | max 200 | - | - | - | - | - | - | - | - | - | - |
| access_time | max 25 | 3.948 | 3.991 | 4.078 | 4.835 | 4.826 | 4.846 | 3.286 | 3.352 | 3.444 | ss/125 |
| energy_per_word | max 10 | 19.43 MISS | 18.41 MISS | 17.74 MISS | 17.35 MISS | 16.6 MISS | 15.93 MISS | 21.67 MISS | 20.42 MISS | 20.44 MISS | ff/-40 |
| margin | min 20 | 57.15 | 43.23 | 17.58 MISS | 57.65 | 28.36 | -2.083 MISS | 58.92 | 50.06 | 28.5 | ss/125 |
| mc_read_errors | max 0 | 0 | 0 | 0 | 0 | 0 | 2 MISS | 0 | 0 | 0 | ss/125 |
| cmp_decision_time | max 1 | 1.4 MISS | 1.476 MISS | 1.656 MISS | 2.034 MISS | 2.122 MISS | 2.178 MISS | 1.03 MISS | 1.124 MISS | 1.242 MISS | ss/125 |
| cmp_kickback | max 5 | 12.95 MISS | 12.68 MISS | 11.96 MISS | 12.58 MISS | 11.24 MISS | 11.31 MISS | 13.83 MISS | 13.49 MISS | 12.11 MISS | ff/-40 |
| liberty_access_error | max 10 | - | - | - | - | - | - | - | - | - | - |
| liberty_setup_error | max 10 | - | - | - | - | - | - | - | - | - | - |
| model_level_error | max 15 | 4.817 | 4.886 | 1.792 | 6.548 | 3.202 | 2.755 | 4.843 | 3.495 | 2.395 | ss/-40 |

## Comparators in situ (nominal: offset, kickback, decision time; 40-seed Monte Carlo: sigma, margin)

| corner | nominal offsets (mV) | kick (mV) | decision (ns) | sigma max (mV) | margin (mV), pair | seeds wrong in situ | trip at a bracket end |
|---|---|---|---|---|---|---|---|
| tt/-40 | r01_l0 -5.0 r01_l1 +1.0 r12_l1 +1.0 r12_l2 +1.0 r23_l2 +5.0 r23_l3 -3.0 | 12.9 | 1.40 | 8.5 | 57.2, r12_l1 | 0 | 0 |
| tt/27 | r01_l0 -9.0 r01_l1 +1.0 r12_l1 -1.0 r12_l2 +1.0 r23_l2 +5.0 r23_l3 -5.0 | 12.7 | 1.48 | 9.7 | 43.2, r01_l0 | 0 | 1 |
| tt/125 | r01_l0 -13.0 r01_l1 -3.0 r12_l1 -7.0 r12_l2 +1.0 r23_l2 +3.0 r23_l3 -9.0 | 12.0 | 1.66 | 13.7 | 17.6, r01_l0 | 0 | 5 |
| ss/-40 | r01_l0 -11.0 r01_l1 -3.0 r12_l1 +1.0 r12_l2 -1.0 r23_l2 +1.0 r23_l3 -3.0 | 12.6 | 2.03 | 8.6 | 57.7, r01_l0 | 0 | 0 |
| ss/27 | r01_l0 -13.0 r01_l1 -7.0 r12_l1 -7.0 r12_l2 -5.0 r23_l2 -3.0 r23_l3 -7.0 | 11.2 | 2.12 | 10.4 | 28.4, r01_l0 | 0 | 1 |
| ss/125 | r01_l0 -17.0 r01_l1 -13.0 r12_l1 -13.0 r12_l2 -9.0 r23_l2 -15.0 r23_l3 -11.0 | 11.3 | 2.18 | 14.3 | -2.1, r01_l0 | 1 | 8 |
| ff/-40 | r01_l0 -5.0 r01_l1 +1.0 r12_l1 +1.0 r12_l2 +1.0 r23_l2 +3.0 r23_l3 -1.0 | 13.8 | 1.03 | 8.6 | 58.9, r01_l0 | 0 | 0 |
| ff/27 | r01_l0 -9.0 r01_l1 +1.0 r12_l1 +1.0 r12_l2 +1.0 r23_l2 +3.0 r23_l3 -3.0 | 13.5 | 1.12 | 9.7 | 50.1, r01_l0 | 0 | 0 |
| ff/125 | r01_l0 -13.0 r01_l1 +1.0 r12_l1 -5.0 r12_l2 +1.0 r23_l2 +3.0 r23_l3 -5.0 | 12.1 | 1.24 | 14.7 | 28.5, r01_l0 | 0 | 4 |

## Where the time goes (ngspice runs by stage and corner)

| stage | corner | ngspice runs | wall s (sum over runs) | load s | analysis s | transients | points a transient |
|---|---|---:|---:|---:|---:|---:|---:|
| bench | tt_-40 | 1 | 24.7 | 7.7 | 17.0 | 1 | 2628 |
| bench | tt_27 | 1 | 19.7 | 6.1 | 13.6 | 1 | 2420 |
| bench | tt_125 | 1 | 21.7 | 7.6 | 14.0 | 1 | 2357 |
| bench | ss_-40 | 1 | 17.8 | 6.1 | 11.7 | 1 | 2562 |
| bench | ss_27 | 1 | 17.8 | 5.8 | 12.0 | 1 | 2345 |
| bench | ss_125 | 1 | 20.2 | 7.8 | 12.4 | 1 | 2186 |
| bench | ff_-40 | 1 | 23.4 | 6.8 | 16.6 | 1 | 2700 |
| bench | ff_27 | 1 | 20.9 | 5.4 | 15.5 | 1 | 2566 |
| bench | ff_125 | 1 | 15.4 | 5.4 | 10.0 | 1 | 2390 |
| bench | total | 9 | 181.5 | 58.6 | 122.8 | 9 | 2462 |
| cmp | tt_-40 | 2 | 49.3 | 12.6 | 36.6 | 16 | 1556 |
| cmp | tt_27 | 2 | 47.7 | 12.9 | 34.8 | 16 | 1459 |
| cmp | tt_125 | 2 | 41.0 | 10.7 | 30.4 | 16 | 1373 |
| cmp | ss_-40 | 2 | 46.3 | 11.3 | 35.0 | 16 | 1515 |
| cmp | ss_27 | 2 | 45.9 | 11.7 | 34.2 | 16 | 1451 |
| cmp | ss_125 | 2 | 45.9 | 12.5 | 33.4 | 16 | 1322 |
| cmp | ff_-40 | 2 | 52.1 | 9.8 | 42.3 | 16 | 1634 |
| cmp | ff_27 | 2 | 49.6 | 12.5 | 37.1 | 16 | 1516 |
| cmp | ff_125 | 2 | 38.4 | 9.9 | 28.5 | 16 | 1412 |
| cmp | total | 18 | 416.4 | 104.0 | 312.3 | 144 | 1471 |
| faults | - | 2 | 15.6 | 9.7 | 5.8 | 2 | 2122 |
| faults | total | 2 | 15.6 | 9.7 | 5.8 | 2 | 2122 |
| mc | tt_-40 | 8 | 1048.9 | 100.9 | 948.0 | 400 | 1695 |
| mc | tt_27 | 8 | 945.6 | 99.5 | 846.1 | 400 | 1582 |
| mc | tt_125 | 8 | 936.5 | 98.6 | 837.9 | 400 | 1494 |
| mc | ss_-40 | 8 | 1033.0 | 101.4 | 931.6 | 400 | 1648 |
| mc | ss_27 | 8 | 970.2 | 106.0 | 864.2 | 400 | 1560 |
| mc | ss_125 | 8 | 901.7 | 102.0 | 799.7 | 400 | 1425 |
| mc | ff_-40 | 8 | 1139.6 | 103.5 | 1036.0 | 400 | 1751 |
| mc | ff_27 | 8 | 1101.8 | 108.8 | 993.0 | 400 | 1642 |
| mc | ff_125 | 8 | 957.1 | 107.1 | 850.0 | 400 | 1527 |
| mc | total | 72 | 9034.3 | 927.9 | 8106.4 | 3600 | 1592 |
| model | - | 3 | 12.7 | 12.7 | 0.1 | 0 | - |
| model | total | 3 | 12.7 | 12.7 | 0.1 | 0 | - |

| stage | stage wall s (flow) | ngspice wall s (sum over runs) |
|---|---|---:|
| build | 1.5 | - |
| drc | 9.3 | - |
| lvs | 1.6 | - |
| pex | 6.2 | - |
| bench | 33.2 | 181.5 |
| cmp | 79.6 | 416.4 |
| mc | 1147.7 | 9034.3 |
| model | 8.5 | 12.7 |
| faults | 19.4 | 15.6 |
| total | 1307.0 | - |


## Spec table and the not-yet-met list

Run b9f8c5a95733 (long form), image tests/cases/spine.hex (sha256 7b2286b7dd38)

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
| access_time | ff/-40 | slice | 3.286 | max 25 | 25 | ns | 21.71 | ok |
| access_time | ff/125 | slice | 3.444 | max 25 | 25 | ns | 21.56 | ok |
| access_time | ff/27 | slice | 3.352 | max 25 | 25 | ns | 21.65 | ok |
| access_time | ss/-40 | slice | 4.835 | max 25 | 25 | ns | 20.16 | ok |
| access_time | ss/125 | slice | 4.846 | max 25 | 25 | ns | 20.15 | ok |
| access_time | ss/27 | slice | 4.826 | max 25 | 25 | ns | 20.17 | ok |
| access_time | tt/-40 | slice | 3.948 | max 25 | 25 | ns | 21.05 | ok |
| access_time | tt/125 | slice | 4.078 | max 25 | 25 | ns | 20.92 | ok |
| access_time | tt/27 | slice | 3.991 | max 25 | 25 | ns | 21.01 | ok |
| energy_per_word | ff/-40 | slice | 21.67 | max 10 | 10 | pJ | -11.67 | MISS |
| energy_per_word | ff/125 | slice | 20.44 | max 10 | 10 | pJ | -10.44 | MISS |
| energy_per_word | ff/27 | slice | 20.42 | max 10 | 10 | pJ | -10.42 | MISS |
| energy_per_word | ss/-40 | slice | 17.35 | max 10 | 10 | pJ | -7.353 | MISS |
| energy_per_word | ss/125 | slice | 15.93 | max 10 | 10 | pJ | -5.929 | MISS |
| energy_per_word | ss/27 | slice | 16.6 | max 10 | 10 | pJ | -6.603 | MISS |
| energy_per_word | tt/-40 | slice | 19.43 | max 10 | 10 | pJ | -9.435 | MISS |
| energy_per_word | tt/125 | slice | 17.74 | max 10 | 10 | pJ | -7.745 | MISS |
| energy_per_word | tt/27 | slice | 18.41 | max 10 | 10 | pJ | -8.414 | MISS |
| gated_leakage | - | - | - | max 100 | 100 | nA | - | not measured |
| margin | ff/-40 | slice | 58.92 | min 20 | 20 | mV | 38.92 | ok |
| margin | ff/125 | slice | 28.5 | min 20 | 20 | mV | 8.497 | ok |
| margin | ff/27 | slice | 50.06 | min 20 | 20 | mV | 30.06 | ok |
| margin | ss/-40 | slice | 57.65 | min 20 | 20 | mV | 37.65 | ok |
| margin | ss/125 | slice | -2.083 | min 20 | 20 | mV | -22.08 | MISS |
| margin | ss/27 | slice | 28.36 | min 20 | 20 | mV | 8.358 | ok |
| margin | tt/-40 | slice | 57.15 | min 20 | 20 | mV | 37.15 | ok |
| margin | tt/125 | slice | 17.58 | min 20 | 20 | mV | -2.416 | MISS |
| margin | tt/27 | slice | 43.23 | min 20 | 20 | mV | 23.23 | ok |
| mc_read_errors | ff/-40 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| mc_read_errors | ff/125 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| mc_read_errors | ff/27 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| mc_read_errors | ss/-40 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| mc_read_errors | ss/125 | slice | 2 | max 0 | 0 | errors | -2 | MISS |
| mc_read_errors | ss/27 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| mc_read_errors | tt/-40 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| mc_read_errors | tt/125 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| mc_read_errors | tt/27 | slice | 0 | max 0 | 0 | errors | 0 | ok |
| cmp_decision_time | ff/-40 | slice | 1.03 | max 1 | - | ns | -0.02985 | MISS |
| cmp_decision_time | ff/125 | slice | 1.242 | max 1 | - | ns | -0.2417 | MISS |
| cmp_decision_time | ff/27 | slice | 1.124 | max 1 | - | ns | -0.1243 | MISS |
| cmp_decision_time | ss/-40 | slice | 2.034 | max 1 | - | ns | -1.034 | MISS |
| cmp_decision_time | ss/125 | slice | 2.178 | max 1 | - | ns | -1.178 | MISS |
| cmp_decision_time | ss/27 | slice | 2.122 | max 1 | - | ns | -1.122 | MISS |
| cmp_decision_time | tt/-40 | slice | 1.4 | max 1 | - | ns | -0.4005 | MISS |
| cmp_decision_time | tt/125 | slice | 1.656 | max 1 | - | ns | -0.6565 | MISS |
| cmp_decision_time | tt/27 | slice | 1.476 | max 1 | - | ns | -0.4759 | MISS |
| cmp_kickback | ff/-40 | slice | 13.83 | max 5 | - | mV | -8.834 | MISS |
| cmp_kickback | ff/125 | slice | 12.11 | max 5 | - | mV | -7.111 | MISS |
| cmp_kickback | ff/27 | slice | 13.49 | max 5 | - | mV | -8.49 | MISS |
| cmp_kickback | ss/-40 | slice | 12.58 | max 5 | - | mV | -7.585 | MISS |
| cmp_kickback | ss/125 | slice | 11.31 | max 5 | - | mV | -6.312 | MISS |
| cmp_kickback | ss/27 | slice | 11.24 | max 5 | - | mV | -6.243 | MISS |
| cmp_kickback | tt/-40 | slice | 12.95 | max 5 | - | mV | -7.95 | MISS |
| cmp_kickback | tt/125 | slice | 11.96 | max 5 | - | mV | -6.957 | MISS |
| cmp_kickback | tt/27 | slice | 12.68 | max 5 | - | mV | -7.681 | MISS |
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
- energy_per_word (miss, worst 21.67 pJ at ff/-40 on slice): slice, every supply counted, long form (run b9f8c5a95733): 15.9 pJ (ss/125) to 21.7 pJ (ff/-40), a miss at all nine corners; the comparators' preamps (biased while rwl is on), the two-stage sae chain and the 1.8 ns wait from word line to sae added about 6-10 pJ to the 11.1 pJ the previous comparators took at ff/-40 (run e20e614bfde8); the word line stays on a fixed time (replica-timed sense enable not built yet)
- gated_leakage (missing): power switch not built yet
- margin (miss, worst -2.083 mV at ss/125 on slice): slice, in situ, long form (run b9f8c5a95733, 40 seeds): -2.1 mV at ss/125 and 17.6 mV at tt/125, 28-59 mV elsewhere; worst pair ref_r01 reading level 0 at every corner but tt/-40 (ss/125: smallest gap 47.6 mV, mean offset -18.0, sigma 10.6 mV); 8 of 240 ss/125 trip points sit at an end of the +-32 mV bisection bracket
- mc_read_errors (miss, worst 2 errors at ss/125 on slice): slice, long form (run b9f8c5a95733: 9 corners, 40 seeds, new comparators): 2 wrong reads of 320 at ss/125, none at the other 8 corners
- cmp_decision_time (miss, worst 2.178 ns at ss/125 on slice): in situ, nominal, 5 mV past the trip point, each comparator's turn after its natural previous decision, long form (run b9f8c5a95733): 1.03 ns (ff/-40) to 2.18 ns (ss/125) against 1.0 ns (sae_width 1.5 / 1.5), a miss at all nine corners; the StrongARM regenerates slowly with lp/ln near 0.7 V, and the SR latch and output inverter add 0.4-0.8 ns
- cmp_kickback (miss, worst 13.83 mV at ff/-40 on slice): in situ, nominal, long form (run b9f8c5a95733): 11.2 mV (ss/27) to 13.8 mV (ff/-40) against 5 mV, on ref_r01 reading level 0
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
