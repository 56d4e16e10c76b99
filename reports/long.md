# Long form: 9 corners, 40 Monte Carlo seeds

Run 80491f114136, image `spine.hex` (sha256 7b2286b7dd38), measured on the slice (the block rows on the cell array and the row decoder alone, their column `on`). Run time 32.1 min on 8 cores with 8 workers (minutes: build 0.0, drc 0.1, lvs 0.0, pex 0.1, blocks 0.2, blockbench 4.9, bench 0.7, cmp 1.8, mc 23.6, model 0.2, faults 0.6).

## Binding, design and stretch rows at every corner (worst corner named; '-' where every corner gives the same figure)

| row | limit | tt/-40 | tt/27 | tt/125 | ss/-40 | ss/27 | ss/125 | ff/-40 | ff/27 | ff/125 | worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pattern_errors | max 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - |
| wake_time | max 200 | - | - | - | - | - | - | - | - | - | - |
| access_time | max 25 | 3.946 | 3.99 | 4.078 | 4.837 | 4.826 | 4.846 | 3.285 | 3.352 | 3.443 | ss/125 |
| energy_per_word | max 10 | 19.43 MISS | 18.41 MISS | 17.74 MISS | 17.35 MISS | 16.6 MISS | 15.92 MISS | 21.66 MISS | 20.42 MISS | 20.43 MISS | ff/-40 |
| margin | min 20 | 57.16 | 43.23 | 17.58 MISS | 57.65 | 28.36 | -4.293 MISS | 58.93 | 50.07 | 28.51 | ss/125 |
| mc_read_errors | max 0 | 0 | 0 | 0 | 0 | 0 | 2 MISS | 0 | 0 | 0 | ss/125 |
| cmp_decision_time | max 1 | 1.401 MISS | 1.478 MISS | 1.658 MISS | 2.032 MISS | 2.121 MISS | 2.18 MISS | 1.03 MISS | 1.124 MISS | 1.242 MISS | ss/125 |
| cmp_kickback | max 5 | 12.95 MISS | 12.68 MISS | 12 MISS | 12.57 MISS | 11.21 MISS | 11.31 MISS | 13.87 MISS | 13.49 MISS | 12.12 MISS | ff/-40 |
| liberty_access_error | max 10 | - | - | - | - | - | - | - | - | - | - |
| liberty_setup_error | max 10 | - | - | - | - | - | - | - | - | - | - |
| model_level_error | max 15 | 4.817 | 4.886 | 1.792 | 6.548 | 3.202 | 2.755 | 4.843 | 3.495 | 2.395 | ss/-40 |
| bitline_c_level3 | max 25 | 30.25 MISS | 30.52 MISS | 30.84 MISS | 32.44 MISS | 32.77 MISS | 33.15 MISS | 27.86 MISS | 28.02 MISS | 28.38 MISS | ss/125 |
| bitline_c_level1 | max 25 | 7.453 | 7.497 | 7.55 | 8.103 | 8.153 | 8.212 | 6.775 | 6.811 | 6.869 | ss/125 |
| bitline_c_checkerboard | max 25 | 21.36 | 21.59 | 21.86 | 23.24 | 23.51 | 23.83 | 19.33 | 19.49 | 19.76 | ss/125 |
| wordline_rc | max 0.18 | 0.06224 | 0.06266 | 0.06425 | 0.07779 | 0.07869 | 0.07983 | 0.05098 | 0.05141 | 0.05249 | ss/125 |
| decoder_delay | max 2 | 1.358 | 1.421 | 1.502 | 1.831 | 1.853 | 1.915 | 1.059 | 1.125 | 1.218 | ss/125 |
| wordline_glitch | max 120 | 16.08 | 17.21 | 19.26 | 16.86 | 18.76 | 20.86 | 14.68 | 15.28 | 19.25 | ss/125 |

## Comparators in situ (nominal: offset, kickback, decision time; 40-seed Monte Carlo: sigma, margin)

| corner | nominal offsets (mV) | kick (mV) | decision (ns) | sigma max (mV) | margin (mV), pair | seeds wrong in situ | trip at a bracket end |
|---|---|---|---|---|---|---|---|
| tt/-40 | r01_l0 -5.0 r01_l1 +1.0 r12_l1 +1.0 r12_l2 +1.0 r23_l2 +5.0 r23_l3 -3.0 | 12.9 | 1.40 | 8.5 | 57.2, r12_l1 | 0 | 0 |
| tt/27 | r01_l0 -9.0 r01_l1 +1.0 r12_l1 -1.0 r12_l2 +1.0 r23_l2 +5.0 r23_l3 -5.0 | 12.7 | 1.48 | 9.7 | 43.2, r01_l0 | 0 | 0 |
| tt/125 | r01_l0 -13.0 r01_l1 -3.0 r12_l1 -7.0 r12_l2 +1.0 r23_l2 +1.0 r23_l3 -9.0 | 12.0 | 1.66 | 13.7 | 17.6, r01_l0 | 0 | 0 |
| ss/-40 | r01_l0 -11.0 r01_l1 -3.0 r12_l1 +1.0 r12_l2 -1.0 r23_l2 +1.0 r23_l3 -3.0 | 12.6 | 2.03 | 8.6 | 57.7, r01_l0 | 0 | 0 |
| ss/27 | r01_l0 -13.0 r01_l1 -7.0 r12_l1 -7.0 r12_l2 -5.0 r23_l2 -3.0 r23_l3 -7.0 | 11.2 | 2.12 | 10.2 | 28.4, r01_l0 | 0 | 0 |
| ss/125 | r01_l0 -17.0 r01_l1 -13.0 r12_l1 -13.0 r12_l2 -9.0 r23_l2 -15.0 r23_l3 -11.0 | 11.3 | 2.18 | 16.7 | -4.3, r01_l0 | 1 | 0 |
| ff/-40 | r01_l0 -5.0 r01_l1 +1.0 r12_l1 +1.0 r12_l2 +1.0 r23_l2 +3.0 r23_l3 -1.0 | 13.9 | 1.03 | 8.6 | 58.9, r01_l0 | 0 | 0 |
| ff/27 | r01_l0 -9.0 r01_l1 +1.0 r12_l1 +1.0 r12_l2 +1.0 r23_l2 +3.0 r23_l3 -3.0 | 13.5 | 1.12 | 9.7 | 50.1, r01_l0 | 0 | 0 |
| ff/125 | r01_l0 -13.0 r01_l1 +1.0 r12_l1 -5.0 r12_l2 +1.0 r23_l2 +3.0 r23_l3 -5.0 | 12.1 | 1.24 | 14.9 | 28.5, r01_l0 | 0 | 0 |

## The array's blocks: area (blocks stage)

| what | um x um | um2 | um2 / bit |
|---|---|---|---|
| cell array core (16 x 16 cells at their pitches) | - | 432 | 0.844 |
| cell array block (straps, bitline landings, tap row) | 50.82 x 10.47 | 532 | 1.039 |
| row decoder with word-line drivers | 72.01 x 12.00 | 864 | 1.688 |
| array block + row decoder | - | 1397 | 2.728 |
| dense four-level array, toolchain notes (core, 0.49 um word-line pitch) | - | - | 0.75 |
| OpenRAM ROM, 1 KB (sky130) | - | - | 2.60 |

## Where the time goes (ngspice runs by stage and corner)

| stage | corner | ngspice runs | wall s (sum over runs) | load s | analysis s | transients | points a transient |
|---|---|---:|---:|---:|---:|---:|---:|
| bench | tt_-40 | 1 | 31.6 | 9.3 | 22.3 | 1 | 2606 |
| bench | tt_27 | 1 | 28.2 | 10.8 | 17.3 | 1 | 2412 |
| bench | tt_125 | 1 | 32.5 | 9.5 | 23.0 | 1 | 2351 |
| bench | ss_-40 | 1 | 30.4 | 9.4 | 21.0 | 1 | 2553 |
| bench | ss_27 | 1 | 32.2 | 12.2 | 20.1 | 1 | 2352 |
| bench | ss_125 | 1 | 30.6 | 10.3 | 20.3 | 1 | 2187 |
| bench | ff_-40 | 1 | 33.9 | 8.6 | 25.3 | 1 | 2699 |
| bench | ff_27 | 1 | 29.4 | 9.0 | 20.4 | 1 | 2553 |
| bench | ff_125 | 1 | 16.6 | 6.9 | 9.7 | 1 | 2406 |
| bench | total | 9 | 265.3 | 86.0 | 179.3 | 9 | 2458 |
| blockbench | tt_-40 | 5 | 188.2 | 43.9 | 144.3 | 5 | 1979 |
| blockbench | tt_27 | 5 | 186.1 | 46.8 | 139.2 | 5 | 1923 |
| blockbench | tt_125 | 5 | 191.0 | 51.3 | 139.7 | 5 | 1874 |
| blockbench | ss_-40 | 5 | 195.2 | 44.3 | 150.9 | 5 | 1973 |
| blockbench | ss_27 | 5 | 182.5 | 51.2 | 131.3 | 5 | 1916 |
| blockbench | ss_125 | 5 | 173.0 | 45.8 | 127.1 | 5 | 1867 |
| blockbench | ff_-40 | 5 | 197.7 | 47.1 | 150.6 | 5 | 1994 |
| blockbench | ff_27 | 5 | 196.9 | 48.1 | 148.9 | 5 | 1947 |
| blockbench | ff_125 | 5 | 117.8 | 36.4 | 81.4 | 5 | 1876 |
| blockbench | total | 45 | 1628.5 | 415.0 | 1213.5 | 45 | 1928 |
| cmp | tt_-40 | 2 | 73.4 | 19.6 | 53.8 | 16 | 1577 |
| cmp | tt_27 | 2 | 72.4 | 14.6 | 57.9 | 16 | 1453 |
| cmp | tt_125 | 2 | 67.7 | 22.2 | 45.6 | 16 | 1374 |
| cmp | ss_-40 | 2 | 79.1 | 21.5 | 57.7 | 16 | 1519 |
| cmp | ss_27 | 2 | 71.2 | 21.3 | 49.9 | 16 | 1454 |
| cmp | ss_125 | 2 | 61.1 | 18.1 | 43.0 | 16 | 1329 |
| cmp | ff_-40 | 2 | 73.7 | 18.0 | 55.7 | 16 | 1635 |
| cmp | ff_27 | 2 | 68.0 | 16.3 | 51.6 | 16 | 1524 |
| cmp | ff_125 | 2 | 46.1 | 13.1 | 32.9 | 16 | 1416 |
| cmp | total | 18 | 612.7 | 164.6 | 448.0 | 144 | 1476 |
| faults | - | 4 | 50.5 | 31.2 | 19.3 | 4 | 2139 |
| faults | total | 4 | 50.5 | 31.2 | 19.3 | 4 | 2139 |
| mc | tt_-40 | 8 | 1336.3 | 127.4 | 1208.9 | 400 | 1695 |
| mc | tt_27 | 9 | 1295.2 | 138.1 | 1157.1 | 411 | 1579 |
| mc | tt_125 | 12 | 1156.1 | 149.7 | 1006.5 | 444 | 1481 |
| mc | ss_-40 | 8 | 1109.7 | 122.8 | 986.9 | 400 | 1647 |
| mc | ss_27 | 9 | 1048.9 | 129.9 | 919.0 | 411 | 1556 |
| mc | ss_125 | 13 | 1143.3 | 171.4 | 971.9 | 479 | 1404 |
| mc | ff_-40 | 8 | 1374.1 | 135.5 | 1238.6 | 400 | 1752 |
| mc | ff_27 | 8 | 1313.9 | 134.2 | 1179.7 | 400 | 1642 |
| mc | ff_125 | 11 | 1355.1 | 162.2 | 1192.9 | 444 | 1516 |
| mc | total | 86 | 11132.7 | 1271.3 | 9861.4 | 3789 | 1580 |
| model | - | 3 | 16.8 | 16.7 | 0.1 | 0 | - |
| model | total | 3 | 16.8 | 16.7 | 0.1 | 0 | - |

| stage | stage wall s (flow) | ngspice wall s (sum over runs) |
|---|---|---:|
| build | 1.1 | - |
| drc | 6.1 | - |
| lvs | 1.1 | - |
| pex | 4.7 | - |
| blocks | 9.1 | - |
| blockbench | 291.3 | 1628.5 |
| bench | 44.9 | 265.3 |
| cmp | 107.3 | 612.7 |
| mc | 1415.6 | 11132.7 |
| model | 9.3 | 16.8 |
| faults | 33.8 | 50.5 |
| total | 1924.4 | - |


## Spec table and the not-yet-met list

Run 80491f114136 (long form), image tests/cases/spine.hex (sha256 7b2286b7dd38)

| row | corner | on | measured | limit | spec | unit | margin | status |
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
| access_time | ff/125 | slice | 3.443 | max 25 | 25 | ns | 21.56 | ok |
| access_time | ff/27 | slice | 3.352 | max 25 | 25 | ns | 21.65 | ok |
| access_time | ss/-40 | slice | 4.837 | max 25 | 25 | ns | 20.16 | ok |
| access_time | ss/125 | slice | 4.846 | max 25 | 25 | ns | 20.15 | ok |
| access_time | ss/27 | slice | 4.826 | max 25 | 25 | ns | 20.17 | ok |
| access_time | tt/-40 | slice | 3.946 | max 25 | 25 | ns | 21.05 | ok |
| access_time | tt/125 | slice | 4.078 | max 25 | 25 | ns | 20.92 | ok |
| access_time | tt/27 | slice | 3.99 | max 25 | 25 | ns | 21.01 | ok |
| energy_per_word | ff/-40 | slice | 21.66 | max 10 | 10 | pJ | -11.66 | MISS |
| energy_per_word | ff/125 | slice | 20.43 | max 10 | 10 | pJ | -10.43 | MISS |
| energy_per_word | ff/27 | slice | 20.42 | max 10 | 10 | pJ | -10.42 | MISS |
| energy_per_word | ss/-40 | slice | 17.35 | max 10 | 10 | pJ | -7.351 | MISS |
| energy_per_word | ss/125 | slice | 15.92 | max 10 | 10 | pJ | -5.922 | MISS |
| energy_per_word | ss/27 | slice | 16.6 | max 10 | 10 | pJ | -6.604 | MISS |
| energy_per_word | tt/-40 | slice | 19.43 | max 10 | 10 | pJ | -9.43 | MISS |
| energy_per_word | tt/125 | slice | 17.74 | max 10 | 10 | pJ | -7.738 | MISS |
| energy_per_word | tt/27 | slice | 18.41 | max 10 | 10 | pJ | -8.414 | MISS |
| gated_leakage | - | - | - | max 100 | 100 | nA | - | not measured |
| margin | ff/-40 | slice | 58.93 | min 20 | 20 | mV | 38.93 | ok |
| margin | ff/125 | slice | 28.51 | min 20 | 20 | mV | 8.51 | ok |
| margin | ff/27 | slice | 50.07 | min 20 | 20 | mV | 30.07 | ok |
| margin | ss/-40 | slice | 57.65 | min 20 | 20 | mV | 37.65 | ok |
| margin | ss/125 | slice | -4.293 | min 20 | 20 | mV | -24.29 | MISS |
| margin | ss/27 | slice | 28.36 | min 20 | 20 | mV | 8.359 | ok |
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
| cmp_decision_time | ff/-40 | slice | 1.03 | max 1 | - | ns | -0.02955 | MISS |
| cmp_decision_time | ff/125 | slice | 1.242 | max 1 | - | ns | -0.2417 | MISS |
| cmp_decision_time | ff/27 | slice | 1.124 | max 1 | - | ns | -0.1243 | MISS |
| cmp_decision_time | ss/-40 | slice | 2.032 | max 1 | - | ns | -1.032 | MISS |
| cmp_decision_time | ss/125 | slice | 2.18 | max 1 | - | ns | -1.18 | MISS |
| cmp_decision_time | ss/27 | slice | 2.121 | max 1 | - | ns | -1.121 | MISS |
| cmp_decision_time | tt/-40 | slice | 1.401 | max 1 | - | ns | -0.4011 | MISS |
| cmp_decision_time | tt/125 | slice | 1.658 | max 1 | - | ns | -0.6584 | MISS |
| cmp_decision_time | tt/27 | slice | 1.478 | max 1 | - | ns | -0.4779 | MISS |
| cmp_kickback | ff/-40 | slice | 13.87 | max 5 | - | mV | -8.869 | MISS |
| cmp_kickback | ff/125 | slice | 12.12 | max 5 | - | mV | -7.125 | MISS |
| cmp_kickback | ff/27 | slice | 13.49 | max 5 | - | mV | -8.49 | MISS |
| cmp_kickback | ss/-40 | slice | 12.57 | max 5 | - | mV | -7.573 | MISS |
| cmp_kickback | ss/125 | slice | 11.31 | max 5 | - | mV | -6.312 | MISS |
| cmp_kickback | ss/27 | slice | 11.21 | max 5 | - | mV | -6.208 | MISS |
| cmp_kickback | tt/-40 | slice | 12.95 | max 5 | - | mV | -7.947 | MISS |
| cmp_kickback | tt/125 | slice | 12 | max 5 | - | mV | -6.995 | MISS |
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
| block_drc_klayout | block/array_all_levels | cell_array | 0 | max 0 | 0 | errors | 0 | ok |
| block_drc_klayout | block/array_checkerboard | cell_array | 0 | max 0 | 0 | errors | 0 | ok |
| block_drc_klayout | block/array_default | cell_array | 0 | max 0 | 0 | errors | 0 | ok |
| block_drc_klayout | block/array_level1 | cell_array | 0 | max 0 | 0 | errors | 0 | ok |
| block_drc_klayout | block/array_level3 | cell_array | 0 | max 0 | 0 | errors | 0 | ok |
| block_drc_klayout | block/row_decoder | row_decoder | 0 | max 0 | 0 | errors | 0 | ok |
| block_drc_magic | block/array_all_levels | cell_array | 0 | max 0 | 0 | errors | 0 | ok |
| block_drc_magic | block/array_checkerboard | cell_array | 0 | max 0 | 0 | errors | 0 | ok |
| block_drc_magic | block/array_default | cell_array | 0 | max 0 | 0 | errors | 0 | ok |
| block_drc_magic | block/array_level1 | cell_array | 0 | max 0 | 0 | errors | 0 | ok |
| block_drc_magic | block/array_level3 | cell_array | 0 | max 0 | 0 | errors | 0 | ok |
| block_drc_magic | block/row_decoder | row_decoder | 0 | max 0 | 0 | errors | 0 | ok |
| block_lvs_mismatches | block/array_all_levels | cell_array | 0 | max 0 | 0 | mismatches | 0 | ok |
| block_lvs_mismatches | block/array_checkerboard | cell_array | 0 | max 0 | 0 | mismatches | 0 | ok |
| block_lvs_mismatches | block/array_default | cell_array | 0 | max 0 | 0 | mismatches | 0 | ok |
| block_lvs_mismatches | block/array_level1 | cell_array | 0 | max 0 | 0 | mismatches | 0 | ok |
| block_lvs_mismatches | block/array_level3 | cell_array | 0 | max 0 | 0 | mismatches | 0 | ok |
| block_lvs_mismatches | block/row_decoder | row_decoder | 0 | max 0 | 0 | mismatches | 0 | ok |
| bitline_c_level3 | ff/-40 | cell_array | 27.86 | max 25 | - | fF | -2.858 | MISS |
| bitline_c_level3 | ff/125 | cell_array | 28.38 | max 25 | - | fF | -3.379 | MISS |
| bitline_c_level3 | ff/27 | cell_array | 28.02 | max 25 | - | fF | -3.021 | MISS |
| bitline_c_level3 | ss/-40 | cell_array | 32.44 | max 25 | - | fF | -7.445 | MISS |
| bitline_c_level3 | ss/125 | cell_array | 33.15 | max 25 | - | fF | -8.147 | MISS |
| bitline_c_level3 | ss/27 | cell_array | 32.77 | max 25 | - | fF | -7.771 | MISS |
| bitline_c_level3 | tt/-40 | cell_array | 30.25 | max 25 | - | fF | -5.252 | MISS |
| bitline_c_level3 | tt/125 | cell_array | 30.84 | max 25 | - | fF | -5.836 | MISS |
| bitline_c_level3 | tt/27 | cell_array | 30.52 | max 25 | - | fF | -5.516 | MISS |
| bitline_c_level1 | ff/-40 | cell_array | 6.775 | max 25 | - | fF | 18.23 | ok |
| bitline_c_level1 | ff/125 | cell_array | 6.869 | max 25 | - | fF | 18.13 | ok |
| bitline_c_level1 | ff/27 | cell_array | 6.811 | max 25 | - | fF | 18.19 | ok |
| bitline_c_level1 | ss/-40 | cell_array | 8.103 | max 25 | - | fF | 16.9 | ok |
| bitline_c_level1 | ss/125 | cell_array | 8.212 | max 25 | - | fF | 16.79 | ok |
| bitline_c_level1 | ss/27 | cell_array | 8.153 | max 25 | - | fF | 16.85 | ok |
| bitline_c_level1 | tt/-40 | cell_array | 7.453 | max 25 | - | fF | 17.55 | ok |
| bitline_c_level1 | tt/125 | cell_array | 7.55 | max 25 | - | fF | 17.45 | ok |
| bitline_c_level1 | tt/27 | cell_array | 7.497 | max 25 | - | fF | 17.5 | ok |
| bitline_c_checkerboard | ff/-40 | cell_array | 19.33 | max 25 | - | fF | 5.671 | ok |
| bitline_c_checkerboard | ff/125 | cell_array | 19.76 | max 25 | - | fF | 5.239 | ok |
| bitline_c_checkerboard | ff/27 | cell_array | 19.49 | max 25 | - | fF | 5.511 | ok |
| bitline_c_checkerboard | ss/-40 | cell_array | 23.24 | max 25 | - | fF | 1.76 | ok |
| bitline_c_checkerboard | ss/125 | cell_array | 23.83 | max 25 | - | fF | 1.173 | ok |
| bitline_c_checkerboard | ss/27 | cell_array | 23.51 | max 25 | - | fF | 1.489 | ok |
| bitline_c_checkerboard | tt/-40 | cell_array | 21.36 | max 25 | - | fF | 3.64 | ok |
| bitline_c_checkerboard | tt/125 | cell_array | 21.86 | max 25 | - | fF | 3.144 | ok |
| bitline_c_checkerboard | tt/27 | cell_array | 21.59 | max 25 | - | fF | 3.415 | ok |
| wordline_rc | ff/-40 | cell_array | 0.05098 | max 0.18 | - | ns | 0.129 | ok |
| wordline_rc | ff/125 | cell_array | 0.05249 | max 0.18 | - | ns | 0.1275 | ok |
| wordline_rc | ff/27 | cell_array | 0.05141 | max 0.18 | - | ns | 0.1286 | ok |
| wordline_rc | ss/-40 | cell_array | 0.07779 | max 0.18 | - | ns | 0.1022 | ok |
| wordline_rc | ss/125 | cell_array | 0.07983 | max 0.18 | - | ns | 0.1002 | ok |
| wordline_rc | ss/27 | cell_array | 0.07869 | max 0.18 | - | ns | 0.1013 | ok |
| wordline_rc | tt/-40 | cell_array | 0.06224 | max 0.18 | - | ns | 0.1178 | ok |
| wordline_rc | tt/125 | cell_array | 0.06425 | max 0.18 | - | ns | 0.1158 | ok |
| wordline_rc | tt/27 | cell_array | 0.06266 | max 0.18 | - | ns | 0.1173 | ok |
| decoder_delay | ff/-40 | row_decoder | 1.059 | max 2 | - | ns | 0.9407 | ok |
| decoder_delay | ff/125 | row_decoder | 1.218 | max 2 | - | ns | 0.7818 | ok |
| decoder_delay | ff/27 | row_decoder | 1.125 | max 2 | - | ns | 0.8747 | ok |
| decoder_delay | ss/-40 | row_decoder | 1.831 | max 2 | - | ns | 0.1687 | ok |
| decoder_delay | ss/125 | row_decoder | 1.915 | max 2 | - | ns | 0.0853 | ok |
| decoder_delay | ss/27 | row_decoder | 1.853 | max 2 | - | ns | 0.1466 | ok |
| decoder_delay | tt/-40 | row_decoder | 1.358 | max 2 | - | ns | 0.6417 | ok |
| decoder_delay | tt/125 | row_decoder | 1.502 | max 2 | - | ns | 0.4977 | ok |
| decoder_delay | tt/27 | row_decoder | 1.421 | max 2 | - | ns | 0.5793 | ok |
| wordline_glitch | ff/-40 | row_decoder | 14.68 | max 120 | - | mV | 105.3 | ok |
| wordline_glitch | ff/125 | row_decoder | 19.25 | max 120 | - | mV | 100.8 | ok |
| wordline_glitch | ff/27 | row_decoder | 15.28 | max 120 | - | mV | 104.7 | ok |
| wordline_glitch | ss/-40 | row_decoder | 16.86 | max 120 | - | mV | 103.1 | ok |
| wordline_glitch | ss/125 | row_decoder | 20.86 | max 120 | - | mV | 99.14 | ok |
| wordline_glitch | ss/27 | row_decoder | 18.76 | max 120 | - | mV | 101.2 | ok |
| wordline_glitch | tt/-40 | row_decoder | 16.08 | max 120 | - | mV | 103.9 | ok |
| wordline_glitch | tt/125 | row_decoder | 19.26 | max 120 | - | mV | 100.7 | ok |
| wordline_glitch | tt/27 | row_decoder | 17.21 | max 120 | - | mV | 102.8 | ok |
| fault_level2_as_level1 | tt/27 | slice | 1 | min 1 | 1 | caught | 0 | ok |
| fault_mid_ref_double_w | tt/27 | slice | 1 | min 1 | 1 | caught | 0 | ok |
| fault_bitlines_shorted | layout | cell_array | 1 | min 1 | 1 | caught | 0 | ok |
| fault_bitlines_shorted | layout | slice | 1 | min 1 | 1 | caught | 0 | ok |
| fault_net_open | layout | cell_array | 1 | min 1 | 1 | caught | 0 | ok |
| fault_net_open | layout | slice | 1 | min 1 | 1 | caught | 0 | ok |
| fault_poly_spacing | layout | cell_array | 1 | min 1 | 1 | caught | 0 | ok |
| fault_poly_spacing | layout | slice | 1 | min 1 | 1 | caught | 0 | ok |
| fault_w_past_tolerance | layout | cell_array | 1 | min 1 | 1 | caught | 0 | ok |
| fault_w_past_tolerance | layout | row_decoder | 1 | min 1 | 1 | caught | 0 | ok |
| fault_w_past_tolerance | layout | slice | 1 | min 1 | 1 | caught | 0 | ok |
| fault_l_past_tolerance | layout | cell_array | 1 | min 1 | 1 | caught | 0 | ok |
| fault_l_past_tolerance | layout | row_decoder | 1 | min 1 | 1 | caught | 0 | ok |
| fault_l_past_tolerance | layout | slice | 1 | min 1 | 1 | caught | 0 | ok |
| fault_ports_swapped | layout | cell_array | 1 | min 1 | 1 | caught | 0 | ok |
| fault_ports_swapped | layout | row_decoder | 1 | min 1 | 1 | caught | 0 | ok |
| fault_ports_swapped | layout | slice | 1 | min 1 | 1 | caught | 0 | ok |
| fault_wrong_level_cell | layout | cell_array | 1 | min 1 | 1 | caught | 0 | ok |
| fault_wordline_pins_swapped | layout | row_decoder | 1 | min 1 | 1 | caught | 0 | ok |
| fault_replica_half | - | - | - | min 1 | 1 | caught | - | not measured |
| area_saving | - | - | - | min - | - | % | - | unmeasured |
| read_at_1v0 | - | - | - | max 0 | 0 | words | - | unmeasured |

Not yet met (the one list; no release while it holds an entry):
- pattern_errors (missing, worst 0 words at tt/-40 on slice): counts only on the 16x16 array, not built yet; the 4x2 slice reads every word right at all nine corners (long form, run 80491f114136: no mismatch, R+C, drawn drivers)
- wake_time (missing): wake sequencer and power switch not built yet
- energy_per_word (miss, worst 21.66 pJ at ff/-40 on slice): slice, every supply counted, long form (run 80491f114136): 15.9 pJ (ss/125) to 21.7 pJ (ff/-40), a miss at all nine corners; the comparators' preamps (biased while rwl is on), the two-stage sae chain and the 1.8 ns wait from word line to sae added about 6-10 pJ to the 11.1 pJ the previous comparators took at ff/-40 (run e20e614bfde8); the word line stays on a fixed time (replica-timed sense enable not built yet)
- gated_leakage (missing): power switch not built yet
- margin (miss, worst -4.293 mV at ss/125 on slice): slice, in situ, long form (run 80491f114136, 40 seeds, every trip point at a bracket end bisected again over a wider bracket; none left at an end): -4.3 mV at ss/125 and 17.6 mV at tt/125, 28-59 mV elsewhere; worst pair ref_r01 reading level 0 at every corner but tt/-40 (ss/125: smallest gap 47.6 mV, mean offset -18.3, sigma 11.2 mV). The previous long form (run 5f4416ddd659, before the re-bisection) gave -2.2 mV at ss/125. Sensed 3.5 ns after the word line (what-if late_sense, run 958d1eef3a3f): 36.4 mV at ss/125, 48.4 at tt/125, so the lines have not settled at 1.8 ns; replica-timed sense enable not built yet
- mc_read_errors (miss, worst 2 errors at ss/125 on slice): slice, long form (run 80491f114136: 9 corners, 40 seeds; the same in run 5f4416ddd659): 2 wrong reads of 320 at ss/125, none at the other 8 corners; the lines have not settled at the sense instant there: with sae 3.5 ns after the word line instead of 1.8 (what-if late_sense, run 958d1eef3a3f) ss/125 and tt/125 read all 40 seeds right (docs/comparators.md); replica-timed sense enable not built yet
- cmp_decision_time (miss, worst 2.18 ns at ss/125 on slice): in situ, nominal, 5 mV past the trip point, long form (run 80491f114136): 1.03 ns (ff/-40) to 2.18 ns (ss/125) against 1.0 ns (sae_width 1.5 / 1.5), a miss at all nine corners. Three attempts (make whatif; docs/comparators.md): SR latch and output 2x 1.98 ns at ss/125 (run 1f91311fd5cf), and the regeneration loop 2x 1.87 (0e7779920db6), and the latch input pair and tail 2x 1.70, the best, with kickback 19-23 mV (90cb617e6571). Cause test: with the comparators' wire C taken out of the extraction the same design decides in 0.44-0.86 ns (cmp_no_wire, run bb62bb37d6d5); a compact comparator cell not built yet
- cmp_kickback (miss, worst 13.87 mV at ff/-40 on slice): in situ, nominal, long form (run 80491f114136): 11.2 mV (ss/27) to 13.9 mV (ff/-40) against 5 mV, on ref_r01 reading level 0; the three decision-time attempts give 10.5-23.3 mV. With the comparators' wire C taken out of the extraction 2.9-5.0 mV (cmp_no_wire, run bb62bb37d6d5); a compact comparator cell not built yet
- liberty_access_error (missing): Liberty views not built yet
- liberty_setup_error (missing): Liberty views not built yet
- bitline_c_level3 (miss, worst 33.15 fF at ss/125 on cell_array): the drawn array's all-level-3 bitline (16 cells of W 2.8, drain contacts shared by two cells) holds 27.9 fF (ff/-40) to 33.2 fF (ss/125) at the nine corners of the long form (run 80491f114136, the extraction at each corner's interconnect corner, the kit's junctions), against the 25 fF the read benches on the slice hang on the bitline (timing.c_bl_ff); so the slice's settling, margin and energy at an all-level-3 column are optimistic. The macro's full-height column cut, which carries the drawn bitline, is not built yet
- fault_replica_half (missing): replica-timed sense enable not built yet
- area_saving (unmeasured): stretch: needs the 16x16 array and a one-bit-per-cell build of the same generator
- read_at_1v0 (unmeasured): stretch: 1.0 V read bench not built yet
- array_16x16 (not built): the cell array and the row decoder are drawn and signed off as blocks alone (agquar/blocks.py); the macro that joins them with the column mux, the sense channels and the references is not built yet
- wake_sequencer (not built): no Verilog control yet
- power_switch (not built): not drawn yet
- replica_sae (not built): sense enable is a fixed bench delay
- control_icarus (not built): no Verilog control yet
- dcosim_run (not built): no Verilog control yet
- lef (not built): hand-over views not built yet
- liberty (not built): hand-over views not built yet
- behavioural_verilog (not built): hand-over views not built yet
- datasheet (not built): hand-over views not built yet
- next_nand_string (not built): next release
- next_banked_tables (not built): next release
- next_otp (not built): next release
