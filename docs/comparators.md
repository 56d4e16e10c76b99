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

The first extraction of this comparator put 20-40 mV of systematic offset on every comparator
in situ, while the same schematic alone showed ±1-5 mV. The extracted couplings show why:

- The gate stub of one latch input ran beside its drain stub over a longer length than its
  mirror did: 3.3 fF (ap to dp) against 0.5 fF (an to dn).
- The preamp's outputs saw 4.5 against 0.9 fF to the tail.
- On the lines, digital tracks sat beside them: t1 to ref_r23 was 9.5 fF and wl0 to dl 13 fF,
  on 40-70 fF lines.

The channel router (`agquar/array/channel.py`) now routes each differential pair of a
comparator in neighbouring tracks between vss shields, and the data and reference lines each
between shields (`slice.SHIELDED`). Measured in situ at tt 27 (nominal devices), the systematic
offsets dropped to -9..+5 mV. The lines' coupling to switching nets dropped below 0.5 fF
(sae to ref_r23, 0.44 fF, is the largest).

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

## Figures (CI short form: the slice, 8 seeds)

The long form on these comparators has not been run yet. The decision-time and kickback rows
miss their limits, and the margin misses at ss/125. All of them are on the not-yet-met list.

| | tt/27 | ss/125 | limit |
|---|---|---|---|
| nominal in-situ offsets (mV), r01_l0 r01_l1 r12_l1 r12_l2 r23_l2 r23_l3 | -9 +1 -1 +1 +5 -5 | -17 -13 -13 -9 -13 -11 | |
| in-situ offset sigma, 8 seeds (mV) | 6.3-11.5 | 7.7-14.3 | |
| margin (mV), worst pair | 39.0, r01_l0 | -9.1, r01_l0 (gap 51, mean -22.5, sigma 12.5) | >= 20 |
| Monte Carlo read errors | 0 | 1 | 0 |
| decision time (ns), worst pair | 1.48, r01_l1 | 2.19, r01_l1 | <= 1.0 |
| kickback (mV), worst pair | 12.8, r01_l0 | 11.3, r01_l0 | <= 5 |

What these figures show:

- **Offsets at ss/125.** The nominal offsets there are all 10-17 mV negative. The lines are
  still moving at the sense instant, and the gap is taken at that instant.
- **Decision time.** It is set by slow regeneration: lp/ln sit near 0.7 V for 0.5-0.8 ns. The
  SR latch and the output inverter add 0.4-0.8 ns more.
- **Kickback.** The 11-13 mV on ref_r01 at level 0 is the one pair above 8 mV. No bench yet
  shows where it enters.
