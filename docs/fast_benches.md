# Fast benches: what the flow's time went into, and what cut it

The benches measure what they measured before; three changes make them cheaper, each measured,
each tied to the previous method by a test (tests/test_fast_benches.py, and the cross-check,
whose decks keep the previous numerics). The long form runs every corner and seed in 22 minutes
on 8 cores, CI's short form in 23 minutes on 2.

## Where the time went (previous method, commit 238b026)

Short form on 8 cores, `python3 -m agquar.flow --run RUN main` (run 57517fb55912): 15.7 min wall,
72 CPU-minutes. Stages: bench 208 s, cmp 230 s, mc 416 s, model 32 s, faults 43 s.

| deck (one ngspice run) | wall | what it spent it on |
|---|---|---|
| R+C read bench, tt 27 C (74 ns) | 200-208 s | 17,873 equations, 7,863 time points (the step capped at the 10 ps print step); matrix load 107 s, factor 50 s, solve 12 s (`rusage everything`) |
| in-situ trip deck, nominal, ss 125 C (12 transients) | 161-166 s | 49,536 time points |
| Monte Carlo read, C only, one seed | 35-43 s | 7,902 time points |
| Monte Carlo in-situ bisection, one seed (9 transients) | 89-112 s | |
| reading a deck with the kit's library | about 6 s | first parse; each later `mc_source` 0.5-0.8 s (a deck of three `mc_source` between `shell date` stamps) |

Device evaluations dominated: the bench hung the rest of the 16x16 array on the control lines as
205 separate dummy transistors, more than the slice's own 177.

## The three changes (each with the deck it was measured on)

Each row: the flow's own deck from run 57517fb55912 (bench/tt_27/read.cir, cmp/ss_125/trips.cir,
mc/tt_27/read0/read.cir), run with `ngspice -b` and `rusage everything`, with only the named
change made to it (the load file, the tran lines' last field, the included netlist). Other
decks ran beside them on the machine, so seconds compare within a row, not across rows.

| change | measured on | before | after | figures |
|---|---|---|---|---|
| the array load's identical dummy gates as one instance with m = their count (`array_load.merged`) | ss 125 C nominal trip deck, step cap 10 ps | 166 s | 110 s | every trip point and gap the same (0.01 mV) |
| | R+C read, tt 27 C | 206 s | 191 s | every .meas within 0.001 % |
| | Monte Carlo read, seed 1, tt 27 C | 39.7 s analysis | 23.2 s | line voltages within 16 uV (the slice's own devices draw the same mismatch) |
| time step free between edges up to `timing.tmax` = 0.1 ns (was capped at the 0.01 ns print step) | ss 125 C nominal trip deck (merged load) | 110 s, 49,536 points | 43 s, 15,422 points | every trip point the same; gaps within 0.7 mV; largest kick 11.30 -> 11.31 mV |
| | R+C read, tt 27 C (merged load) | 191 s, 7,863 points | 68 s, 2,404 points | access within 0.19 %, line voltages within 0.6 mV |
| the R+C netlist reduced for the read bench (`signoff/reduce.py`: TICER quick nodes under 0.1 ps; each net's total C kept to 1e-6) | R+C read, tt 27 C (both above) | 68 s, 16,898 equations | 10.6 s, 1,970 equations | line voltages within 0.07 mV, access 0.02 % |

Tried and not taken:
- reltol 1e-3 (with tmax 0.05 ns): the trip deck ran 34 s against 59 s, but one trip point
  (r12 reading level 2, ss 125 C) moved by a bisection step (2 mV): it changes what is measured.
- tmax above 0.1 ns: 0.2 ns took as long as 0.05 ns (the truncation error sets the step there).
- one transient a seed (the offset source stepping while the comparator is clocked every read):
  each step of such a ramp needs its own previous read and measured read to keep the measured
  read's history (16 ns a step), so 16 steps of 4 mV take 256 ns a phase against 4 bisection
  steps of 34-42 ns.
- the Monte Carlo read and the in-situ group in one deck: they would share one parse a chunk of
  seeds (about 6 s), but the read's netlist `.meas` lines run after every analysis of a deck; not
  worth rewriting them as control-mode measurements for 6 s a chunk.
- all seeds of a corner in one process: the Monte Carlo already runs chunks of seeds a process
  (`mc_source` per seed costs 0.5-0.8 s); more seeds a chunk would leave workers idle at the end.

## After (commit f65a8f7)

Short form on 8 cores, the same command (run 1b5a4abb28df): 3.5 min wall, 14.5 CPU-minutes
(stages: bench 18 s, cmp 47 s, mc 97 s, model 10 s, faults 22 s; RUN/profile.md has every run).

The same rows, the same short corners, previous against fast (runs 57517fb55912 and 1b5a4abb28df):

| row | tt/27 | worst short corner |
|---|---|---|
| pattern errors | 0, 0 | 0, 0 at every short corner |
| access | 3.983, 3.991 ns | ss/-40 4.827, 4.835 ns |
| energy per word | 18.43, 18.42 pJ | ff/-40 21.71, 21.67 pJ |
| margin (8 seeds) | 39.0, 39.1 mV | ss/125 -9.13, -9.16 mV |
| Monte Carlo read errors | 0, 0 | ss/125 1, 1 |
| decision time | 1.478, 1.476 ns | ss/125 2.193, 2.178 ns |
| kickback | 12.81, 12.68 mV | ss/125 11.30, 11.31 mV |
| model error | 4.886, 4.886 % | ss/-40 6.548, 6.548 % |

Per seed: at tt 27 C all 48 Monte Carlo offsets (8 seeds x 6 pairs) are the same; at ss 125 C
40 are the same and the 8 of r23 reading level 2 moved by 2 mV, because that pair's nominal
offset, on which the bisection is centred, moved by one nominal step (-13 to -15 mV).

## The long form and CI

| what | previous | fast |
|---|---|---|
| `make long` (9 corners, 40 seeds) | about 4 h on 8 cores (estimate from the short form's Monte Carlo: 22.5 times its work) | 21.8 min on 8 cores with 8 workers (run b9f8c5a95733; Monte Carlo 19.1 min of it); 34.5 min on 6 cores (run 772c76730080) |
| CI on a clean clone, `taskset -c 0,1` (2 cores) | 58.4 min (flow 38.8) | 22.9 min, 516 tests, commit 5e9cfdc (flow 6.7 min: bench 44 s, cmp 85 s, mc 216 s, model 13 s, faults 29 s; the cross-check's decks 8.9 min; the Monte Carlo tie above 2.9 min); 25.8 min at commit 87418f7 |

The long form's profile (which stage, corner and deck took the time) is the last table of
reports/long.md. The Monte Carlo is nine tenths of it: 40 seeds x 9 corners of one image read
and one in-situ bisection (9 transients) each.

The long form of run 5f4416ddd659 (the read and in-situ decks with `rshunt`) took 50.6 min on 8
cores with 8 workers, on a machine that other jobs loaded at the same time (load average 10-13):
its run time is not comparable with the 21.8 min above.

Two long runs of the same code on the same layout (runs 772c76730080 and b9f8c5a95733) do not
give the same figures to the last digit: energy and access moved by up to 0.1 %, two nominal
trip points by one bisection step (2 mV: r23 reading level 2 at tt/125 and ss/27), the
margin by 0.02 mV; every row's worst corner and every pass or miss stayed. Magic writes the
extracted netlists of one layout in a different element order from one extraction to the next
(the C-only netlists of run 1b5a4abb28df and of run b9f8c5a95733: every element the same once
sorted, the order and the element names not). No bench has yet shown that this order is what
moves the figures; the flow does not sort the netlists yet.

## How the tie is held in CI

- tests/test_fast_benches.py bisects the first two Monte Carlo seeds at the typical corner and at
  the margin's worst corner the previous way (one instance per dummy gate, step capped at the
  print step) and holds each offset within one bisection step of the flow's, each gap and the
  margin of those seeds within the cross-check rule.
- The cross-check decks (agquar/benches/xcheck/) cap every step at the print step and read the
  unreduced R+C netlist: they are the previous method's numerics, and tests/test_crosscheck.py
  holds every read and comparator figure to them at the typical corner and at each row's worst
  corner; tests/test_fast_benches.py holds the decks to that form.
