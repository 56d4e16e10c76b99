# Long form: 9 corners, 40 Monte Carlo seeds

Run 5f4416ddd659, image `spine.hex` (sha256 7b2286b7dd38), measured on the slice. Run time 50.6 min on 8 cores with 8 workers (minutes: build 0.0, drc 0.2, lvs 0.0, pex 0.1, bench 2.2, cmp 4.4, mc 43.0, model 0.2, faults 0.5).

## Binding, design and stretch rows at every corner (worst corner named; '-' where every corner gives the same figure)

| row | limit | tt/-40 | tt/27 | tt/125 | ss/-40 | ss/27 | ss/125 | ff/-40 | ff/27 | ff/125 | worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pattern_errors | max 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - |
| wake_time | max 200 | - | - | - | - | - | - | - | - | - | - |
| access_time | max 25 | 3.946 | 3.99 | 4.078 | 4.835 | 4.826 | 4.846 | 3.285 | 3.352 | 3.444 | ss/125 |
| energy_per_word | max 10 | 19.44 MISS | 18.41 MISS | 17.74 MISS | 17.36 MISS | 16.61 MISS | 15.93 MISS | 21.67 MISS | 20.43 MISS | 20.43 MISS | ff/-40 |
| margin | min 20 | 57.16 | 43.23 | 17.58 MISS | 57.65 | 28.36 | -2.24 MISS | 58.93 | 50.07 | 28.51 | ss/125 |
| mc_read_errors | max 0 | 0 | 0 | 0 | 0 | 0 | 2 MISS | 0 | 0 | 0 | ss/125 |
| cmp_decision_time | max 1 | 1.399 MISS | 1.478 MISS | 1.658 MISS | 2.032 MISS | 2.121 MISS | 2.177 MISS | 1.03 MISS | 1.125 MISS | 1.242 MISS | ss/125 |
| cmp_kickback | max 5 | 12.95 MISS | 12.68 MISS | 11.99 MISS | 12.57 MISS | 11.21 MISS | 11.31 MISS | 13.87 MISS | 13.5 MISS | 12.13 MISS | ff/-40 |
| liberty_access_error | max 10 | - | - | - | - | - | - | - | - | - | - |
| liberty_setup_error | max 10 | - | - | - | - | - | - | - | - | - | - |
| model_level_error | max 15 | 4.817 | 4.886 | 1.792 | 6.548 | 3.202 | 2.755 | 4.843 | 3.495 | 2.395 | ss/-40 |

## Comparators in situ (nominal: offset, kickback, decision time; 40-seed Monte Carlo: sigma, margin)

| corner | nominal offsets (mV) | kick (mV) | decision (ns) | sigma max (mV) | margin (mV), pair | seeds wrong in situ | trip at a bracket end |
|---|---|---|---|---|---|---|---|
| tt/-40 | r01_l0 -5.0 r01_l1 +1.0 r12_l1 +1.0 r12_l2 +1.0 r23_l2 +5.0 r23_l3 -3.0 | 12.9 | 1.40 | 8.5 | 57.2, r12_l1 | 0 | 0 |
| tt/27 | r01_l0 -9.0 r01_l1 +1.0 r12_l1 -1.0 r12_l2 +1.0 r23_l2 +5.0 r23_l3 -5.0 | 12.7 | 1.48 | 9.7 | 43.2, r01_l0 | 0 | 1 |
| tt/125 | r01_l0 -13.0 r01_l1 -3.0 r12_l1 -7.0 r12_l2 -1.0 r23_l2 +3.0 r23_l3 -9.0 | 12.0 | 1.66 | 13.7 | 17.6, r01_l0 | 0 | 5 |
| ss/-40 | r01_l0 -11.0 r01_l1 -3.0 r12_l1 +1.0 r12_l2 -1.0 r23_l2 +1.0 r23_l3 -3.0 | 12.6 | 2.03 | 8.6 | 57.7, r01_l0 | 0 | 0 |
| ss/27 | r01_l0 -13.0 r01_l1 -7.0 r12_l1 -7.0 r12_l2 -5.0 r23_l2 -3.0 r23_l3 -7.0 | 11.2 | 2.12 | 10.2 | 28.4, r01_l0 | 0 | 1 |
| ss/125 | r01_l0 -17.0 r01_l1 -13.0 r12_l1 -13.0 r12_l2 -9.0 r23_l2 -15.0 r23_l3 -11.0 | 11.3 | 2.18 | 14.5 | -2.2, r01_l0 | 1 | 8 |
| ff/-40 | r01_l0 -5.0 r01_l1 +1.0 r12_l1 +1.0 r12_l2 +1.0 r23_l2 +3.0 r23_l3 -1.0 | 13.9 | 1.03 | 8.6 | 58.9, r01_l0 | 0 | 0 |
| ff/27 | r01_l0 -9.0 r01_l1 +1.0 r12_l1 +1.0 r12_l2 +1.0 r23_l2 +3.0 r23_l3 -3.0 | 13.5 | 1.12 | 9.7 | 50.1, r01_l0 | 0 | 0 |
| ff/125 | r01_l0 -13.0 r01_l1 +1.0 r12_l1 -5.0 r12_l2 +1.0 r23_l2 +3.0 r23_l3 -5.0 | 12.1 | 1.24 | 14.7 | 28.5, r01_l0 | 0 | 4 |

## Where the time goes (ngspice runs by stage and corner)

| stage | corner | ngspice runs | wall s (sum over runs) | load s | analysis s | transients | points a transient |
|---|---|---:|---:|---:|---:|---:|---:|
| bench | tt_-40 | 1 | 101.8 | 24.3 | 77.5 | 1 | 2620 |
| bench | tt_27 | 1 | 99.7 | 29.8 | 69.8 | 1 | 2433 |
| bench | tt_125 | 1 | 99.1 | 27.9 | 71.1 | 1 | 2350 |
| bench | ss_-40 | 1 | 101.7 | 28.8 | 72.9 | 1 | 2545 |
| bench | ss_27 | 1 | 95.8 | 28.4 | 67.4 | 1 | 2360 |
| bench | ss_125 | 1 | 98.4 | 31.1 | 67.3 | 1 | 2182 |
| bench | ff_-40 | 1 | 101.1 | 27.2 | 73.9 | 1 | 2689 |
| bench | ff_27 | 1 | 97.5 | 24.8 | 72.7 | 1 | 2541 |
| bench | ff_125 | 1 | 34.1 | 12.7 | 21.5 | 1 | 2425 |
| bench | total | 9 | 829.1 | 235.0 | 594.0 | 9 | 2461 |
| cmp | tt_-40 | 2 | 217.5 | 50.8 | 166.7 | 16 | 1576 |
| cmp | tt_27 | 2 | 213.1 | 51.1 | 162.0 | 16 | 1454 |
| cmp | tt_125 | 2 | 191.4 | 44.5 | 146.9 | 16 | 1374 |
| cmp | ss_-40 | 2 | 216.7 | 52.6 | 164.1 | 16 | 1519 |
| cmp | ss_27 | 2 | 204.1 | 52.9 | 151.2 | 16 | 1454 |
| cmp | ss_125 | 2 | 197.9 | 51.0 | 147.0 | 16 | 1327 |
| cmp | ff_-40 | 2 | 217.1 | 49.7 | 167.4 | 16 | 1635 |
| cmp | ff_27 | 2 | 213.0 | 45.5 | 167.5 | 16 | 1520 |
| cmp | ff_125 | 2 | 74.4 | 25.9 | 48.5 | 16 | 1416 |
| cmp | total | 18 | 1745.2 | 424.0 | 1321.2 | 144 | 1475 |
| faults | - | 2 | 22.8 | 14.7 | 8.0 | 2 | 2140 |
| faults | total | 2 | 22.8 | 14.7 | 8.0 | 2 | 2140 |
| mc | tt_-40 | 8 | 2120.1 | 313.3 | 1806.8 | 400 | 1696 |
| mc | tt_27 | 8 | 1614.2 | 225.5 | 1388.7 | 400 | 1582 |
| mc | tt_125 | 8 | 1527.0 | 195.2 | 1331.8 | 400 | 1494 |
| mc | ss_-40 | 8 | 1973.2 | 230.3 | 1742.9 | 400 | 1647 |
| mc | ss_27 | 8 | 2353.1 | 279.5 | 2073.6 | 400 | 1560 |
| mc | ss_125 | 8 | 2052.9 | 319.4 | 1733.5 | 400 | 1424 |
| mc | ff_-40 | 8 | 3074.3 | 315.8 | 2758.5 | 400 | 1752 |
| mc | ff_27 | 8 | 2943.4 | 300.7 | 2642.7 | 400 | 1643 |
| mc | ff_125 | 8 | 2731.2 | 320.5 | 2410.7 | 400 | 1527 |
| mc | total | 72 | 20389.5 | 2500.3 | 17889.2 | 3600 | 1592 |
| model | - | 3 | 23.7 | 23.6 | 0.1 | 0 | - |
| model | total | 3 | 23.7 | 23.6 | 0.1 | 0 | - |

| stage | stage wall s (flow) | ngspice wall s (sum over runs) |
|---|---|---:|
| build | 2.1 | - |
| drc | 11.2 | - |
| lvs | 1.9 | - |
| pex | 8.0 | - |
| bench | 130.1 | 829.1 |
| cmp | 266.0 | 1745.2 |
| mc | 2579.2 | 20389.5 |
| model | 11.2 | 23.7 |
| faults | 28.2 | 22.8 |
| total | 3037.8 | - |


## Spec table and the not-yet-met list

Run 5f4416ddd659 (long form), image tests/cases/spine.hex (sha256 7b2286b7dd38)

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
| access_time | ff/-40 | slice | 3.285 | max 25 | 25 | ns | 21.71 | ok |
| access_time | ff/125 | slice | 3.444 | max 25 | 25 | ns | 21.56 | ok |
| access_time | ff/27 | slice | 3.352 | max 25 | 25 | ns | 21.65 | ok |
| access_time | ss/-40 | slice | 4.835 | max 25 | 25 | ns | 20.16 | ok |
| access_time | ss/125 | slice | 4.846 | max 25 | 25 | ns | 20.15 | ok |
| access_time | ss/27 | slice | 4.826 | max 25 | 25 | ns | 20.17 | ok |
| access_time | tt/-40 | slice | 3.946 | max 25 | 25 | ns | 21.05 | ok |
| access_time | tt/125 | slice | 4.078 | max 25 | 25 | ns | 20.92 | ok |
| access_time | tt/27 | slice | 3.99 | max 25 | 25 | ns | 21.01 | ok |
| energy_per_word | ff/-40 | slice | 21.67 | max 10 | 10 | pJ | -11.67 | MISS |
| energy_per_word | ff/125 | slice | 20.43 | max 10 | 10 | pJ | -10.43 | MISS |
| energy_per_word | ff/27 | slice | 20.43 | max 10 | 10 | pJ | -10.43 | MISS |
| energy_per_word | ss/-40 | slice | 17.36 | max 10 | 10 | pJ | -7.363 | MISS |
| energy_per_word | ss/125 | slice | 15.93 | max 10 | 10 | pJ | -5.925 | MISS |
| energy_per_word | ss/27 | slice | 16.61 | max 10 | 10 | pJ | -6.607 | MISS |
| energy_per_word | tt/-40 | slice | 19.44 | max 10 | 10 | pJ | -9.435 | MISS |
| energy_per_word | tt/125 | slice | 17.74 | max 10 | 10 | pJ | -7.741 | MISS |
| energy_per_word | tt/27 | slice | 18.41 | max 10 | 10 | pJ | -8.414 | MISS |
| gated_leakage | - | - | - | max 100 | 100 | nA | - | not measured |
| margin | ff/-40 | slice | 58.93 | min 20 | 20 | mV | 38.93 | ok |
| margin | ff/125 | slice | 28.51 | min 20 | 20 | mV | 8.51 | ok |
| margin | ff/27 | slice | 50.07 | min 20 | 20 | mV | 30.07 | ok |
| margin | ss/-40 | slice | 57.65 | min 20 | 20 | mV | 37.65 | ok |
| margin | ss/125 | slice | -2.24 | min 20 | 20 | mV | -22.24 | MISS |
| margin | ss/27 | slice | 28.36 | min 20 | 20 | mV | 8.358 | ok |
| margin | tt/-40 | slice | 57.16 | min 20 | 20 | mV | 37.16 | ok |
| margin | tt/125 | slice | 17.58 | min 20 | 20 | mV | -2.415 | MISS |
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
| cmp_decision_time | ff/-40 | slice | 1.03 | max 1 | - | ns | -0.02954 | MISS |
| cmp_decision_time | ff/125 | slice | 1.242 | max 1 | - | ns | -0.2415 | MISS |
| cmp_decision_time | ff/27 | slice | 1.125 | max 1 | - | ns | -0.1248 | MISS |
| cmp_decision_time | ss/-40 | slice | 2.032 | max 1 | - | ns | -1.032 | MISS |
| cmp_decision_time | ss/125 | slice | 2.177 | max 1 | - | ns | -1.177 | MISS |
| cmp_decision_time | ss/27 | slice | 2.121 | max 1 | - | ns | -1.121 | MISS |
| cmp_decision_time | tt/-40 | slice | 1.399 | max 1 | - | ns | -0.3991 | MISS |
| cmp_decision_time | tt/125 | slice | 1.658 | max 1 | - | ns | -0.6577 | MISS |
| cmp_decision_time | tt/27 | slice | 1.478 | max 1 | - | ns | -0.4779 | MISS |
| cmp_kickback | ff/-40 | slice | 13.87 | max 5 | - | mV | -8.869 | MISS |
| cmp_kickback | ff/125 | slice | 12.13 | max 5 | - | mV | -7.126 | MISS |
| cmp_kickback | ff/27 | slice | 13.5 | max 5 | - | mV | -8.502 | MISS |
| cmp_kickback | ss/-40 | slice | 12.57 | max 5 | - | mV | -7.573 | MISS |
| cmp_kickback | ss/125 | slice | 11.31 | max 5 | - | mV | -6.312 | MISS |
| cmp_kickback | ss/27 | slice | 11.21 | max 5 | - | mV | -6.208 | MISS |
| cmp_kickback | tt/-40 | slice | 12.95 | max 5 | - | mV | -7.947 | MISS |
| cmp_kickback | tt/125 | slice | 11.99 | max 5 | - | mV | -6.994 | MISS |
| cmp_kickback | tt/27 | slice | 12.68 | max 5 | - | mV | -7.679 | MISS |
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
- margin (miss, worst -2.24 mV at ss/125 on slice): slice, in situ, long form (run b9f8c5a95733, 40 seeds): -2.1 mV at ss/125 and 17.6 mV at tt/125, 28-59 mV elsewhere; worst pair ref_r01 reading level 0 at every corner but tt/-40 (ss/125: smallest gap 47.6 mV, mean offset -18.0, sigma 10.6 mV); 8 of 240 ss/125 trip points sit at an end of the +-32 mV bisection bracket. Sensed 3.5 ns after the word line (what-if late_sense, run 958d1eef3a3f): 36.4 mV at ss/125, 48.4 at tt/125, so the lines have not settled at 1.8 ns; replica-timed sense enable not built yet
- mc_read_errors (miss, worst 2 errors at ss/125 on slice): slice, long form (run b9f8c5a95733: 9 corners, 40 seeds): 2 wrong reads of 320 at ss/125, none at the other 8 corners; the lines have not settled at the sense instant there: with sae 3.5 ns after the word line instead of 1.8 (what-if late_sense, run 958d1eef3a3f) ss/125 and tt/125 read all 40 seeds right (docs/comparators.md); replica-timed sense enable not built yet
- cmp_decision_time (miss, worst 2.177 ns at ss/125 on slice): in situ, nominal, 5 mV past the trip point, long form (run b9f8c5a95733): 1.03 ns (ff/-40) to 2.18 ns (ss/125) against 1.0 ns (sae_width 1.5 / 1.5), a miss at all nine corners. Three attempts (make whatif; docs/comparators.md): SR latch and output 2x 1.98 ns at ss/125 (run 1f91311fd5cf), and the regeneration loop 2x 1.87 (0e7779920db6), and the latch input pair and tail 2x 1.70, the best, with kickback 19-23 mV (90cb617e6571). Cause test: with the comparators' wire C taken out of the extraction the same design decides in 0.44-0.86 ns (cmp_no_wire, run bb62bb37d6d5); a compact comparator cell not built yet
- cmp_kickback (miss, worst 13.87 mV at ff/-40 on slice): in situ, nominal, long form (run b9f8c5a95733): 11.2 mV (ss/27) to 13.8 mV (ff/-40) against 5 mV, on ref_r01 reading level 0; the three decision-time attempts give 10.5-23.3 mV. With the comparators' wire C taken out of the extraction 2.9-5.0 mV (cmp_no_wire, run bb62bb37d6d5); a compact comparator cell not built yet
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
