# Comparators of the read path

Three comparators hold the data line (dl) against the three reference lines. Each one sets one
bit of the thermometer code (t1, t2, t3) that the Gray decoder turns into q1 q0. Sizes are in
`agquar/design/sizes.yaml` (sections `cmp_lvt` and `cmp_nvt`). The schematics are xschem files,
netlisted headless by `agquar/cells/schematic.py`:

| reference | line (V, tt 27) | neighbouring levels (V) | cell | input pair |
|---|---|---|---|---|
| ref_r01 | about 1.05 | 1.15 and 0.85 | `cmp_lvt` | nfet_01v8_lvt 8/0.35 |
| ref_r12 | about 0.70 | 0.85 and 0.56 | `cmp_nvt` | nfet_03v3_nvt 8/0.5 |
| ref_r23 | about 0.39 | 0.56 and 0.28 | `cmp_nvt` | nfet_03v3_nvt 8/0.5 |

![cmp_lvt](cmp_lvt.svg)

![cmp_nvt](cmp_nvt.svg)

`make docs` exports both drawings. `tests/test_comparators.py` checks that the committed SVGs
are current, that every transistor terminal ends on a wire, and that the symbols
(`cmp_lvt.sym`, `cmp_nvt.sym`) carry the schematic's pins.

## Topology

Each comparator has four parts, from left to right in the drawing:

1. **Static preamp.** The tail MPT is gated by `en`, which the slice ties to rwl. The preamp is
   biased only while the reference word line is on, so no bias circuit stays on between reads.
   The input pair MI1/MI2 drives two pfet loads (MRL1/MRL2) whose gates sit at vss. The loads
   work in triode as resistors, and the kit's mismatch varies them (it does not vary poly
   resistors). MOS hold capacitors MH1/MH2 on the preamp outputs take the latch's kick.
2. **NMOS StrongARM latch.** It is clocked by sae, with its input pair on the preamp outputs
   (about 1.0-1.1 V at every reference). Reset pfets on lp, ln, dp and dn clear the previous
   decision before the next sae.
3. **NAND SR latch.** It is set by lp and ln, so it captures only a decision that the
   StrongARM has pulled low.
4. **Output inverters** to t and tb.

Why a preamp:

- The toolchain notes show that a plain NMOS StrongARM stalls at the 0.55-0.70 V range at
  ss -40, and that a native StrongARM has an offset sigma of about 20 mV.
- With the preamp, the latch always sees about 1.0 V of common mode. The latch's own offset is
  then divided by the preamp gain.

The input pair is chosen by common mode:

- lvt where the reference's neighbourhood is 0.85-1.2 V (ref_r01).
- Native where it is 0.28-0.85 V (ref_r12, ref_r23). There an lvt pair leaves the tail no
  headroom.

Cost: the preamp draws about 10-30 uA a comparator while rwl is on. The comparators have
their own supply pin, `vdd_cmp`, so the read bench counts their energy once per data column
(8 x 3 comparators a word).

## Layout: the pairs routed symmetrically

The first extraction of this comparator (a run before the shielded routing, whose id was not
kept) put 20-40 mV of systematic offset on every comparator in situ, while the same schematic
alone showed ±1-5 mV. The extracted couplings of that run show why:

- The gate stub of one latch input ran beside its drain stub over a longer length than its
  mirror did: 3.3 fF (ap to dp) against 0.5 fF (an to dn).
- The preamp's outputs saw 4.5 against 0.9 fF to the tail.
- On the lines, digital tracks sat beside them: t1 to ref_r23 was 9.5 fF and wl0 to dl 13 fF,
  on 40-70 fF lines.

The channel router (`agquar/array/channel.py`) now routes each differential pair of a
comparator in neighbouring tracks between vss shields, and the data and reference lines each
between shields (`slice.SHIELDED`). In situ at tt 27 (nominal devices, long form run
5f4416ddd659) the systematic offsets are -9..+5 mV. In that run's C-only extraction the lines'
largest couplings to switching nets are to the precharge gate pre_b (1.8-2.2 fF each line) and,
for dl, to csel1 (1.8 fF), at the devices that join them.

## Benches (all in the read path of the extracted slice)

`agquar/benches/insitu.py`; the flow's `cmp` and `mc` stages. Short form: typical and ss/125
(`spec.yaml mc_short_corners`). Long form: all nine corners.

- **The group.** The slice reads a group of five cells: level 3 first (a warm-up), then levels
  0, 1, 2, 3. The warm-up is there because the first read after the DC start saw the
  comparator's operating-point state; the cross-check's ladder, whose groups follow one
  another, put ref_r01's trip point for level 0 15 mV away from it.
- **Trip point.** A bench-only source sits in series with each comparator's reference input.
  The bench cuts the input gate from the line in a copy of the extracted netlist; the
  signed-off netlist is unchanged. Bisection, by count, finds the source value at which the
  comparator's decision turns.
  - Nominal: 5 steps over ±32 mV. Monte Carlo: 4 steps over ±32 mV about the nominal
    offset. A phase's runs stop at the end of its last pair's read.
  - A pair is one comparator reading one neighbouring level (r01_l0, r01_l1, r12_l1, ...).
  - Its offset is the trip point less the line gap at the sense instant.
  - The comparator remembers its previous decision by several mV. So the first pair of each
    comparator (phase a) is bisected with the other pairs unshifted, then the second (phase b).
    The read before each measured pair then decides naturally. For r01_l0, r01_l1, r12_l2 and
    r23_l3 that read is the opposite decision: the measured read reverses it, which is the case
    the Monte Carlo reads found hardest.
- **Margin row.** For each pair, take the smallest gap over the seeds, add the mean offset in
  its direction, and subtract 3 sample sigma of the offsets. The row is the smallest pair, at
  each corner. The cross-check forms it again from the same data with its own code, and holds
  the nominal trip points against its own ladder of shifts (`benches/xcheck/`, within 2.5 mV).
- **Decision time** (`cmp_decision_time`, a design row):
  - Conditions: each phase's pairs at their trip points + and - the overdrive (5 mV,
    `spec.yaml comparator.overdrive_mv`). That is four groups, with the other phase unshifted.
  - Measured: from the sae pin's 50 % to the output's 50 %, wherever the output must turn.
    A turn that comes after the read, or lands on the wrong side, counts as infinite.
  - Limit: the sense window (`timing.sae_width`) / 1.5.
- **Kickback** (`cmp_kickback`, a design row):
  - Measured: the largest change of v(dl) - v(ref) through each sense window, sampled every
    0.05 ns, between the group with sae and the same group with sae held low.
  - Limit: the 5 mV overdrive. The comparators are specified to resolve 5 mV in their window,
    and a kick on the lines larger than that during the window could reverse such a decision.

## Figures (long form, run 5f4416ddd659: nine corners, 40 seeds; `reports/long.md`)

| row | best corner | worst corner | limit | status |
|---|---|---|---|---|
| cmp_decision_time (ns) | 1.03 (ff/-40) | 2.18 (ss/125, r01_l1) | <= 1.0 | miss at all nine corners |
| cmp_kickback (mV) | 11.2 (ss/27) | 13.9 (ff/-40, r01_l0) | <= 5 | miss at all nine corners |
| margin (mV), in situ | 58.9 (ff/-40) | -2.2 (ss/125), 17.6 (tt/125) | >= 20 | miss at ss/125 and tt/125 |
| mc_read_errors (of 320 reads) | 0 at eight corners | 2 (ss/125) | 0 | miss at ss/125 |

All four are on the not-yet-met list. The two benches below show where each miss comes from, and
three attempts on the decision time are recorded beside the design in force.

## Attempts and causes (what-if runs, `make whatif`)

`agquar/benches/whatif.py` runs the flow again on a copy of the tree with one named change, so
no attempt and no cause test is a switch in the product. Each line is one run (its id), nominal
devices, at the comparator benches' short corners:

| what-if | run | decision (ns) tt/27, ss/125, ff/-40 | kickback (mV) tt/27, ss/125, ff/-40 |
|---|---|---|---|
| as_drawn (the design in force) | 9f73f91185c2 | 1.48, 2.18, 1.03 | 12.7, 11.3, 13.8 |
| attempt 1, cmp_out_stage_2x: SR latch and output inverters 2x wide | 1f91311fd5cf | 1.35, 1.98, 0.93 | 12.7, 11.0, 14.3 |
| attempt 2, cmp_regen_2x: also the cross-coupled pair and reset pfets 2x | 0e7779920db6 | 1.31, 1.87, 0.90 | 12.5, 10.5, 15.0 |
| attempt 3, cmp_all_2x: also the latch's input pair and tail 2x | 90cb617e6571 | 1.14, 1.70, 0.77 | 21.5, 19.0, 23.3 |
| cause test, cmp_no_wire: the comparators' wire C taken out | bb62bb37d6d5 | 0.59, 0.86, 0.44 | 3.6, 2.9, 5.0 |

What these runs show:

- **The wire on the comparators' own nets sets both misses.** cmp_no_wire removes every
  extracted capacitor on a comparator's internal nets and on its outputs t, tb (479 of them),
  and keeps the devices, their junctions and the lines' own C. The decision time then meets
  its 1.0 ns at all three corners, and the kickback falls to 2.9-5.0 mV. The wire it removes,
  summed from the as_drawn run's C-only extraction at ss/125 (cmp_r01): lp and ln 27 fF each,
  7.7 fF of it between them; x and xb 29-30 fF each; t1 57 fF, 14 fF of it to wl0.
- **Sizing does not get there on this layout.** Widening the output stage and the regeneration
  loop gains 9-14 % (attempts 1 and 2), as the wire C stays. Widening the latch's input pair as
  well (attempt 3) gains 22 % but nearly doubles the kickback, as its larger gate C kicks the
  preamp outputs harder. The best decision time is attempt 3's 1.70 ns at ss/125, with a kickback
  of 19-23 mV. The design in force keeps the smaller devices. Its kickback is the lower one, and
  no attempt meets the decision row.
- The fix that the cause test points to is a compact comparator cell. Its internal nodes would
  then be short local wires, not channel tracks with shields. That is the layout work of the
  compact sense channel (a block of its own, not built yet).

## Margin and Monte Carlo misreads at ss/125 and tt/125: the lines have not settled

The what-if `late_sense` (run 958d1eef3a3f) fires sense enable 3.5 ns after the word line
instead of 1.8, and lengthens the read period from 8 to 10 ns so that the outputs are sampled
after they settle. It runs the 40-seed Monte Carlo at the two corners where the margin misses:

| corner | margin (mV), sae at 1.8 ns (run 5f4416ddd659) | margin (mV), sae at 3.5 ns | Monte Carlo read errors, 1.8 / 3.5 ns | pattern errors at 3.5 ns |
|---|---|---|---|---|
| ss/125 | -2.2 | 36.4 | 2 / 0 | 0 |
| tt/125 | 17.6 | 48.4 | 0 / 0 | 0 |

With the lines sensed later, both corners meet the margin and read every seed right. The
comparators are the same in both runs. So the misses at these corners are a matter of timing:
at 1.8 ns the smallest gap at ss/125 is 47.6 mV, against about 127 mV at DC (toolchain notes).
A fixed 3.5 ns is no answer either. It costs the word line 1.7 ns more at every corner, and so
energy, and the read period grows by 2 ns. A sense enable timed by a replica of the slowest
branch, firing when the lines have settled at each corner, is the replica block (not built
yet).
