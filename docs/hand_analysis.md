# Read column: first-milestone hand analysis

This is the column and reference sizing behind `agquar/design/sizes.yaml` (sections `cell`, `load`,
`precharge`, `mux`, `ref`, `timing`). It ends with a judgement on each Use case 2 figure. The
numbers come from ngspice 45 with the sky130A `tt/ss/ff` (and `_mm`) sections at 1.2 V.

Where each figure comes from.  The runs that first made these tables kept no run id; each table
below names the command that makes it again (the column benches take the project's sizes, so
the same command on the same sizes gives the same figures):

```
# [dc]   levels, references, systematic gaps, static currents
python3 -m agquar.benches.column_dc dc       --temps=-40,27,125 --out build/h3/final/dc.json
# [mc]   Monte Carlo gaps and sigma (40 fixed seeds)
python3 -m agquar.benches.column_dc mismatch --temps=-40,27,125 --seeds 40 --out build/h3/final/mc40.json
# [tran] settling and energy; --c-scale 0.5 / 1 / 1.25 for dl+bl of 20 / 40 / 50 fF
python3 -m agquar.benches.column_dc tran     --temps=27,-40,125 --c-scale 1 --out build/h3/final/tran.json
# [model] the numpy model against ngspice
python3 -m agquar.benches.column_model extract; python3 -m agquar.benches.column_model compare
```

[dc], [mc], [tran] and [model] (`compare` on the committed fit; the re-fit, `extract`, was not
run again) were run again on the sizes of commit f892934 (run folders under /tmp, not kept) and
gave the tables' figures to the printed digit, except the energy table:
that one was made with the first milestone's timing (`wl_to_sae` 1.0 ns, `sae_width` 0.5 ns),
and the same command on a copy of sizes.yaml with those two values (`--sizes COPY`) gives it
again to the printed digit.  On today's timing (1.8 ns and 1.5 ns) [tran] gives 11.2 pJ at tt 27
and 14.0 pJ at ff -40 (all level 3, column and comparators only); the flow's energy row, every
supply counted, is on the not-yet-met list (run b9f8c5a95733).

The planted fault (ref_r12 at twice its W) is a damage of a copy of the sizes that
tests/test_column.py applies (tests/faults/column_mid_ref_double_w.py), not an option of the
bench.  Figures with no command in the tree say so where they stand: the sizing sweep, the
Avt-based sigma, the ref_r12 fault's gaps, the lone-pfet leakage, the control-line drivers'
delays and energy, and the wake estimate.

## Assumptions

| item | value | why |
|---|---|---|
| line C (dl) | 15 fF | mux, load and precharge junctions, three comparator gates, wire |
| bitline C (bl) | 25 fF | 16 cell drains plus wire, including extraction. dl+bl = **40 fF**, also run at 20 and 50 fF |
| bitline leakage | 15 off cells of level-3 W on the selected bitline | 16 rows later; the worst case for level 0 |
| reference branch | the data column's load, precharge and mux replica (gate at vdd); rbl carries the same C as bl in the transient | makes the references track the data and settle like it |
| start of a read | lines at 0.3 V, bitlines at 0 V | the bitline was unselected last cycle and its cells discharged it |
| read sequence | pre_b low 2 ns (csel already on), then wl and rwl on for `wl_to_sae` + `sae_width` = 1.0 + 0.5 ns | `timing` in sizes.yaml |
| comparator | 50 fJ per decision; 24 decisions per word (8 columns x 3) | as given |
| comparator common mode | r01 0.95–1.15 V, r12 0.65–0.85 V (NMOS input), r23 0.35–0.60 V (PMOS input) | the comparator bench's design ranges |

## Final sizes (um)

| device | model | W | L |
|---|---|---|---|
| cell level 1 / 2 / 3 | nfet_01v8_lvt | 0.42 / 1.01 / 2.8 | 0.15 |
| ref_r01 | nfet_01v8_lvt | 0.42 (= level 1) | **1.10** |
| ref_r12 / ref_r23 | nfet_01v8_lvt | 0.68 / 1.57 | 0.15 |
| load (drain, gate at vdd) | nfet_03v3_nvt | 1.6 | 0.5 |
| precharge | pfet_01v8_lvt | 2.0 | 0.35 |
| mux passgate and reference replica | nfet_01v8_lvt | 3.0 | 0.15 |

How they were chosen (a sizing sweep with the column benches: the load W 1–4 and L 0.5–0.9, the
mux W 1–6, the cell W 0.42–6 and the ref_r01 L 0.15–2, at all nine corners; the sweep's script
is not in the tree and its run was not recorded, so the sweep's own figures below, the 110 mV
optimum and the 24 mV and 23 mV after it, name no run):

- The L 0.5 bin of the native load gives the best spread of the levels. Its L 0.6–0.9 bins crowd the top of the range, and ref_r01 can no longer fit between level 0 and level 1.
- Level 1 uses the minimum cell W, which sets the current scale. The load W then places level 1 near 0.85 V.
- A pure systematic optimum reaches a 110 mV worst gap, but after 3 sigma of mismatch only about 24 mV is left. The gaps on either side of ref_r12 carry the largest sigma (about 23 mV), so the chosen sizes trade systematic gap for robustness.
- The final sizes maximise the worst (gap − 3 sigma) over corners, with level-3 current ≤ 250 uA at tt 27 and every reference kept inside its comparator window.
- Result: 98 mV systematic worst (ff 125, [dc]), 61 mV after 3 sigma (ss -40, [mc]).
- ref_r12 sits at 0.653 V at ff 125, right at the 0.65 V floor of its window. That floor is what limits the middle gaps.

## Level and reference voltages (V, DC)

Command [dc].

| corner | L0 | ref_r01 | L1 | ref_r12 | L2 | ref_r23 | L3 |
|---|---|---|---|---|---|---|---|
| tt -40 | 1.200 | 1.016 | 0.848 | 0.711 | 0.565 | 0.384 | 0.259 |
| tt 27 | 1.200 | 1.050 | 0.850 | 0.702 | 0.551 | 0.391 | 0.275 |
| tt 125 | 1.200 | 1.085 | 0.853 | 0.692 | 0.542 | 0.401 | 0.292 |
| ss -40 | 1.200 | 0.992 | 0.869 | 0.738 | 0.600 | 0.420 | 0.275 |
| ss 27 | 1.200 | 1.029 | 0.877 | 0.734 | 0.589 | 0.419 | 0.289 |
| ss 125 | 1.200 | 1.073 | 0.888 | 0.730 | 0.578 | 0.424 | 0.303 |
| ff -40 | 1.200 | 1.039 | 0.829 | 0.679 | 0.522 | 0.353 | 0.246 |
| ff 27 | 1.200 | 1.067 | 0.826 | 0.665 | 0.510 | 0.366 | 0.264 |
| ff 125 | 1.199 | 1.095 | 0.825 | 0.653 | 0.507 | 0.382 | 0.284 |

## Level-to-reference gaps (mV)

The first seven columns are systematic (DC, references at the same corner; command [dc]). The last
two come from the 40-seed threshold-mismatch Monte Carlo of the column (command [mc]; comparator
offset not included).

| corner | L0-r01 | r01-L1 | L1-r12 | r12-L2 | L2-r23 | r23-L3 | worst | MC: worst mean − 3σ | MC: smallest of 40 |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 | 184 | 168 | 137 | 146 | 181 | 125 | **125** | 66 (L1-r12) | 79 |
| tt 27 | 150 | 200 | 148 | 151 | 160 | 115 | **115** | 79 (L1-r12) | 92 |
| tt 125 | 115 | 232 | 161 | 150 | 140 | 110 | **110** | 89 (r12-L2) | 98 |
| ss -40 | 208 | 124 | 131 | 138 | 179 | 145 | **124** | **61** (L1-r12) | **73** |
| ss 27 | 171 | 153 | 143 | 145 | 169 | 130 | **130** | 74 (L1-r12) | 87 |
| ss 125 | 127 | 185 | 158 | 152 | 154 | 121 | **121** | 88 (r12-L2) | 105 |
| ff -40 | 161 | 210 | 149 | 158 | 169 | 107 | **107** | 79 (L1-r12) | 92 |
| ff 27 | 133 | 241 | 160 | 156 | 144 | 102 | **102** | 86 (r23-L3) | 91 |
| ff 125 | 104 | 270 | 173 | 145 | 125 | 98 | **98** | 83 (r23-L3) | 90 |

Planted fault, ref_r12 at twice its W: ref_r12 falls to about 0.40–0.48 V, below level 2. The
smallest gap becomes −91 to −130 mV at every corner (r12-L2), far below the 20 mV margin row.
These figures came from a fault option the bench once had (removed; its runs were not
recorded, so they name no run); tests/test_column.py now plants the same damage on a copy of the
sizes at the short corners and holds the gap below the limit.

## Mismatch sigma (mV)

Avt values take each device's sensitivity dV/dVt (ngspice, gate offset) times the note's
Avt/sqrt(WL): nfet lvt 5.46 mV·um, native 6 mV·um. The sensitivity decks are not in the tree and
their runs were not recorded: the Avt rows name no run. MC values are the sample sigma over 40
fixed seeds of the kit's `_mm` sections (command [mc]).

| | L1 | L2 | L3 | r01 | r12 | r23 | L0-r01 | r01-L1 | L1-r12 | r12-L2 | L2-r23 | r23-L3 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Avt estimate, tt 27 | 11.9 | 12.4 | 3.5 | 4.4 | 13.2 | 6.7 | 4.4 | 12.7 | 17.8 | 18.2 | 14.1 | 7.6 |
| MC 40, tt 27 | 15.1 | 15.7 | 4.7 | 8.8 | 15.8 | 7.7 | 8.8 | 16.4 | 21.9 | 22.6 | 15.3 | 7.1 |
| Avt estimate, ss -40 | 11.6 | 13.7 | 5.0 | 5.4 | 13.3 | 10.7 | 5.4 | 12.8 | 19.0 | 19.2 | 17.4 | 11.8 |
| MC 40, ss -40 | 15.5 | 17.2 | 6.3 | 10.3 | 16.1 | 12.2 | 10.3 | 17.5 | 22.4 | 23.9 | 17.8 | 10.8 |

What the sigma table shows:

- The cell dominates levels 1 and 2 and ref_r12. The 0.42x0.15 cell alone gives about 11 mV.
- The native load contributes about 4–5 mV to every line in the Avt estimate.
- The MC sigma is 1.2–2x the Avt estimate. Almost all of the excess is the native load:
  - r01 is set mostly by its load and comes out at twice the estimate.
  - Fitting the MC gives the load an effective Avt of about 12.7 mV·um at W 1.6 / L 0.5, not the note's 6.
  - With that value the Avt sum reproduces the MC within about 10 % for L1, L2 and r12, so the lvt cells follow Avt 5.46 mV·um.
- Use the MC sigma, not the Avt estimate.

## Settling (word line 50 % to within 10 mV of final, ns)

Command [tran] at tt 27 and ss -40 (`--corners tt,ss --temps 27,-40`) and at ss 125, with
`--c-scale` 0.5, 1 and 1.25 for 20, 40 and 50 fF.

| corner | C dl+bl | L1 | L2 | L3 | ref_r01 | ref_r12 | ref_r23 |
|---|---|---|---|---|---|---|---|
| tt 27 | 40 fF | 0.45 | 0.38 | 0.20 | 0.62 | 0.34 | 0.25 |
| ss -40 | 40 fF | 0.46 | 0.36 | 0.21 | 0.65 | 0.33 | 0.27 |
| tt 27 | 20 / 50 fF | 0.31 / 0.53 | 0.26 / 0.45 | 0.14 / 0.23 | 0.41 / 0.73 | 0.21 / 0.41 | 0.16 / 0.31 |
| ss -40 | 20 / 50 fF | 0.32 / 0.53 | 0.24 / 0.41 | 0.14 / 0.24 | 0.43 / 0.75 | 0.20 / 0.39 | 0.16 / 0.32 |
| slowest corner (ss 125) | 40 / 50 fF | 0.65 / 0.74 | 0.51 / 0.59 | 0.28 / 0.32 | **0.89 / 1.03** | 0.47 / 0.56 | 0.34 / 0.41 |

How the lines settle:

- ref_r01 has the smallest current (12–28 uA) and settles last.
- Level 0 never settles toward a reference:
  - Charge injection and the overlap of the precharge pfet kick it 55–150 mV above VDD when pre_b rises.
  - It then droops no more than 33 mV below VDD while the bitline finishes charging through the nmos mux.
  - At 40 fF its lowest value is ≥ 1.171 V, and ≥ 1.167 V at 50 fF.
- With `wl_to_sae` = 1.0 ns, every line is within 1.7 mV of its DC value at the sense instant. ref_r01 at the slow and hot corners is the exception: up to +5 mV at 40 fF and +12 mV at 50 fF (ss 125).
- Level 0's error at sense is at most −8 mV toward ref_r01.

## Static current (uA) and leakage

Currents: command [dc] (the word columns: 8 data columns plus the 3 references).

| corner | L1 | L2 | L3 | r01 | r12 | r23 | L0 (bitline leakage, nA) | word, all L3 (mA) | word, mean level (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 | 68 | 159 | 250 | 19 | 111 | 211 | 0.1 | 2.34 | 1.29 |
| ss -40 | 50 | 136 | 252 | 18 | 90 | 199 | 0.0 | 2.32 | 1.18 |
| ff -40 | 99 | 214 | 323 | 28 | 154 | 281 | 0.0 | **3.05** | 1.74 |
| ff 125 | 84 | 169 | 234 | 19 | 129 | 205 | 80 | 2.22 | 1.33 |

Gated leakage, measured on a lone pfet_01v8_lvt, W 100 um (a probe deck that the tree does not
keep; its run was not recorded, so these figures name no run: the gated_leakage row is measured
when the power switch is built):

| L | R_on at 50 mV, tt 27 | off at tt 27 | off at tt 125 | off at ff 125 |
|---|---|---|---|---|
| 0.5 | 10.2 kΩ·um | 0.034 nA/um | 8.9 nA/um | 46 nA/um |
| 0.35 | 6.9 kΩ·um | 0.74 nA/um | — | — |

At L 0.35 a 10 Ω switch would leak about 500 nA at tt 27, so the switch needs L ≥ 0.5.

## Energy per 16-bit word (pJ)

Command [tran] (`word_energy` of its cycle run) with the first milestone's timing (`wl_to_sae`
1.0 ns, `sae_width` 0.5 ns; see the top of this note). The charge comes from vdd over one read
cycle from the worst start: precharge, word line on for
1.5 ns, then the line recovers. The word is 8 data columns plus the 3 reference branches plus
24 x 50 fJ of comparator decisions. Decoder, word-line driver, sense-enable and control logic are
not included. Estimate for them: the word line is 16 cell gates plus wire, about 90 fF, or 0.13 pJ;
csel, rwl and sae together about 0.2 pJ; logic a few tenths of a pJ. Together ≤ 1 pJ.

| corner | C | column L3 (fJ) | 3 refs (fJ) | comparators (fJ) | word, all L3 | word, mean level |
|---|---|---|---|---|---|---|
| tt 27 | 40 fF | 523 | 732 | 1200 | 6.11 | 4.10 |
| ss -40 | 40 fF | 512 | 653 | 1200 | 5.95 | 3.82 |
| ff -40 | 40 fF | 653 | 946 | 1200 | **7.37** | 4.88 |
| ff -40 | 50 fF | 666 | 975 | 1200 | **7.51** | 4.99 |
| ff 125 | 40 fF | 511 | 777 | 1200 | 6.07 | 4.28 |

- The static part scales with how long the word line is on: dE/dt ≈ 1.2 V x 3.05 mA ≈ 3.7 pJ per ns at ff -40.
- At `wl_to_sae` = 1.5 ns the worst word was 9.2–9.3 pJ, which is why the bench value is 1.0 ns.

### Control-line drivers

Every control line is now driven by a drawn inverter chain (agquar/cells/driver.py) from its own
supply pin, sized for its line in the 16x16 array; the bench hangs the rest of the array's gates
and wire on the slice's pins (agquar/benches/array_load.py). Loads at Cox 8.2 fF/um2 plus overlap:

| line | gates in the 16x16 array | wire (57 um met1) | chain [wp, wn] um, input first |
|---|---|---|---|
| word line | 16 level-3 cells, ~80 fF | 10 fF | [2.0, 0.84], [8, 3] |
| csel | 8 mux passgates, ~45 fF | 10 fF | [1.5, 0.6], [5, 2] |
| pre_b | 11 precharge pfets, ~75 fF | 10 fF | [1.5, 0.6], [5, 2] |
| rwl | 3 reference cells, ~8 fF | 10 fF | [1, 0.42], [3, 1] |
| sae | 24 comparators, ~340 fF | 10 fF | [1, 0.42], [3, 1.2], [8, 3], [24, 8] |

Measured (tt 27, extracted slice; the run that made these figures was not recorded, so they
name no run): the sae chain takes 0.8 ns from sae_in to sae (four stages of
about 0.2 ns: pfet_01v8_lvt at L 0.35 is slow at 1.2 V), the word line 0.36 ns; the drivers take
1.6-1.7 pJ of a word, 0.8 pJ of it sae's. The estimate above (at most 1 pJ) was low by the sae
chain's own stages and the slice's drawn control tracks (sae 126 fF in the slice alone).

## Numpy model against ngspice

Command [model]. `column_model.py` solves, for each branch, the bitline voltage at which load, mux and cell carry
one current. It uses an EKV-style compact model whose parameters were fitted to lone-device
ngspice I-V points. The cell group is fitted at W 0.42, 1.0 and 3.0 only. The column itself is
never simulated for the model. The flow's model row gives the same worst: 6.5 % at ss/-40 in the
long form (run b9f8c5a95733, reports/long.md).

| corner | worst error | where |
|---|---|---|
| tt 27 | 4.9 % | L3 |
| ss -40 | **6.5 %** | L3 |
| ff 125 | 2.4 % | r23 |

The worst over all nine corners is 6.5 % (ss -40, level 3), against the specification's 15 % limit.

## Judgement on the six Use case 2 figures

| figure | spec | estimate | reachable? |
|---|---|---|---|
| Wake, switch-on to first valid word | ≤ 200 ns | ~20–60 ns | **Yes, keep 200 ns.** The internal rail (a few pF plus about 10 pF of decap for the comparator kicks) charges in a few ns through a staged switch (about 200 Ω, then 10 Ω). The first read's precharge removes the native load's ~100 ns creep. Precharge, read and latch take under 5 ns. What remains is the wake sequencer's own start-up, which this analysis does not cover. This is an estimate from the figures above; no run made it. |
| Access, word line to latched data | ≤ 25 ns | ~2–3 ns | **Yes, keep 25 ns.** Lines settle in ≤ 0.9 ns (1.03 ns at 50 fF), sense at 1.0 ns, then StrongARM decision, SR latch and Gray decode (about 0.5–1 ns at ss -40). That is a 10x margin. |
| Energy per 16-bit word | ≤ 10 pJ | 6.1 pJ tt 27, 7.5 pJ worst (ff -40, all level 3, 50 fF) for column plus comparators; about 4–5 pJ for a mean word | **Yes, but only with a short word-line pulse. Keep 10 pJ.** The worst word leaves about 2.5 pJ for decoder, word line, sense enable and logic (estimate ≤ 1 pJ). The static read current is 2.3–3.1 mA per word and costs about 3.7 pJ per ns of word line, so the replica-timed sense enable must turn the word line off within about 1.5 ns of its rise. At 2.5 ns the worst word would exceed 10 pJ. |
| Gated leakage, tt 27 | ≤ 100 nA | ~35 nA | **Yes, keep 100 nA.** A pfet_01v8_lvt switch at L 0.5 leaks 0.034 nA/um at tt 27. A 1000 um switch (10 Ω: about 30 mV droop at 3 mA) leaks about 35 nA. A 10 Ω switch at L 0.35 (690 um) would leak about 510 nA, so L ≥ 0.5 is required. |
| Margin: smallest gap − 3σ of comparator offset (40-seed MC) | ≥ 20 mV | smallest column gap over 40 seeds and nine corners is 73 mV (ss -40) | **Yes, keep 20 mV.** It holds for comparator offset σ ≤ 17 mV. A StrongARM with W 8 / L 0.4 inputs should give 5–8 mV, about 50 mV of margin. The systematic worst is 98 mV (ff 125). |
| Zero read errors across the 40 runs | 0 | 73 mV smallest gap against comparator σ ~5–8 mV, about 10σ | **Yes, keep 0.** |

No figure needs a revision from this analysis.

## Open points for the other blocks

1. **The sense-enable replica fault (Use case 4) is hard to catch with this column.**
   - The lines settle well inside the 1.0 ns sense delay. Halved to 0.5 ns, the systematic worst gap at the sense instant is still 115 mV (tt 27), 137 mV (ss -40) and 77 mV (ff 125) in the short corners, and 56 mV at ss 125 (40 fF) (command [tran] on a copy of sizes.yaml with the first milestone's timing and `wl_to_sae` 0.5 ns: the gaps of its `v_sense` values).
   - Neither the pattern test nor the margin row (unless comparator σ > 19 mV) fails.
   - The fault needs its own check, for example the sense delay against the measured settle time, or a minimum on the access row.
2. **ref_r12 sits at the floor of its window.** At ff 125 it is 0.653 V against the NMOS comparator's 0.65 V floor. A lower floor, for example 0.60 V, would let the middle gaps grow.
3. **The bitline precharges only partly.** The nmos mux takes it to about 0.75 V. Level 0 is safe because its line is at VDD and the kick pushes it up; its only droop is ≤ 33 mV toward ref_r01.
4. **The reference bitlines should carry dummy load.** Their C should match a data bitline, for example 15 off dummy cells, so the references settle like the data. The transient here assumes they do.
