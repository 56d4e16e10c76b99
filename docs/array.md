# The array's blocks: cell array and row decoder

The 16x16 cell array and its row decoder are drawn as a memory: cells tiled at a pitch, the
decoder's per-row logic drawn at that pitch, each block signed off alone (`make blocks`) and
measured on its benches (`make blockbench`). Both stages run in the main job and in the long
form; `agquar/blocks.py` lists the blocks and writes their rows.

## Bitcell and array (agquar/cells/bitcell.py, agquar/array/cell_array.py)

- A cell is a poly word line crossing a diff of its level's W (0.42 / 1.01 / 2.8 um; level 0 draws
  no diff), at the left edge of its bitline column, L 0.15.
- Neighbours along a bitline share each contact row: rows between word lines k-1 and k are drain
  rows (bitline) for odd k and source rows (vss) for even k. A contact row's licons sit over the
  wider neighbour's diff; an li1 strip takes them to one mcon on the column's met1 bitline or vss
  rail, both in the middle of the widest cell, where the li1 runs are shortest.
- Row pitch 0.55 um: poly 0.15, then a licon centred in a 0.40 gap, which keeps licon.11 from its
  own gate and licon.5a + poly.4 from a level-0 neighbour's field poly. The toolchain notes'
  0.49 um pitch moves each contact beside the programmed gate; that costs an image-dependent
  contact placement, and this array keeps every contact centred.
- Column pitch 3.07 um: the level-3 W plus difftap.3.
- Word lines: the poly is tied to a met2 strap (0.26 um) at a strap column on the left edge (the
  pin, where the decoder abuts), one between bitlines 7 and 8, and one at the right edge. Poly at
  about 48 ohm/sq over the 50 um row would be about 16 kohm; strapped, the farthest gate sits
  3.7 kohm from the pin (the extraction's R, `agquar/benches/wordline_rc.py` far_gates; run
  80491f114136).
- Bitlines land on via1 and a met2 pin below row 0: a bitline with no programmed cell would
  otherwise float (KLayout's floating-met check; the toolchain notes).
- A p-tap row above row 15 carries the met1 vss bus that joins every column's vss rail: one tap
  row per 16 word lines keeps every diff within LU.2's 15 um. nsdm and lvtn cover the array.

## Row decoder (agquar/array/row_decoder.py)

- Two 2->4 predecoders: one from (ra1, ra0); one from (ra3, ra2), gated by wl_en, so a word line
  rises only while wl_en is high.
- Per row: a NAND2 of one line from each group and the word-line driver inverter, drawn at the
  array's row pitch.
- Supplies: the predecoders and NAND2s on vdd_dec, the word-line drivers on vdd_wl, so a bench
  can count each apart.

## Design limits: the read cycle's budget

The read cycle (sizes.yaml `timing`):
1. The row address arrives and the lines precharge (`precharge`, 2.0 ns).
2. The word line rises, and the lines settle for `wl_to_sae` (1.8 ns).
3. Sense enable opens its window (`sae_width`, 1.5 ns); the comparators must latch within a
   third less (cmp_decision_time).

Each block row takes its limit from that budget (spec.yaml `derive`). Each is a design row: it
holds a block to the figure the design rests on, not to a figure of the specification.

| row | limit | why |
|---|---|---|
| decoder_delay | `precharge` = 2.0 ns | The address is decoded during the precharge phase, so the word line can rise at its end without a wait. Measured from the address pins to the selected word line's far end at 90 %, wl_en already high. |
| wordline_rc | `wl_to_sae` / 10 = 0.18 ns | The far cell of a word line starts to conduct later than the near one by the line's RC. A tenth of the settling wait goes to that skew; the lines' own settling takes the rest (1.1-2.9 ns, toolchain notes). |
| bitline_c_level3, _level1, _checkerboard | `c_bl_ff` = 25 fF | The read benches on the slice hang 25 fF on the bitline. The slice's settling, margin and energy rest on it, so a drawn bitline above it means those figures are optimistic. |
| wordline_glitch | spec `wordline.glitch_mv` = 120 mV | 10 % of the supply on an unselected word line is far below an lvt cell's threshold. |

## Figures

Long form, run 80491f114136 (`make long`, nine corners; reports/long.md). Every block row was
worst at ss/125, which the short form holds.

| row | limit | best corner | worst corner (ss/125) | verdict |
|---|---|---|---|---|
| decoder_delay (ns) | 2.0 | 1.06 (ff/-40) | 1.92 | met |
| wordline_glitch (mV) | 120 | 14.7 (ff/-40) | 20.9 | met |
| wordline_rc (ns) | 0.18 | 0.051 (ff/-40) | 0.080 | met |
| bitline_c_level1 (fF) | 25 | 6.8 (ff/-40) | 8.2 | met |
| bitline_c_checkerboard (fF) | 25 | 19.3 (ff/-40) | 23.8 | met |
| bitline_c_level3 (fF) | 25 | 27.9 (ff/-40) | 33.2 | missed at all nine corners: on the not-yet-met list |

- **bitline_c_level3.** Sixteen level-3 cells share eight drain regions of W 2.8 um, which put
  30.5 fF on the bitline at tt/27. The slice's read benches assume 25 fF, so its settling, margin
  and energy for an all-level-3 column are optimistic. The full-height column cut of the macro
  will carry the drawn bitline and replace the assumption. No design change was tried for this
  row; a narrower level 3 would shrink the column pitch and the C (toolchain notes: 2.8 -> 2.1 um
  saves 23 % of the array), but it moves every level and reference.
- **decoder_delay.** The slowest step is 2 -> 13, in which all four address bits move. At ss/125
  it stays 0.09 ns inside the precharge phase.
- **Race with wl_en high.** In the decode phase, wl_en is high while the address moves. The new
  predecode lines then race the old ones and raise a wrong row to a full swing for a moment
  (result `race` in RUN/blockbench/<corner>/result.json: 1.19 V at tt/27 in run
  80491f114136). So the control
  must move the row address only while wl_en is low. The glitch row measures that protocol.
- **wordline_rc.** The met2 strap at the left, middle and right leaves 3.7 kohm between the pin
  and the farthest gate. Its cross-check takes the latest of every gate's crossing and reads
  4.4 % higher (tests/test_blocks_xcheck.py).

Area (blocks stage of run 80491f114136, `RUN/blocks/area.md`; the same table is in
reports/long.md):

| what | um x um | um2 | um2 / bit |
|---|---|---|---|
| cell array core (16 x 16 cells at their pitches) | - | 432 | 0.844 |
| cell array block (straps, bitline landings, tap row) | 50.82 x 10.47 | 532 | 1.039 |
| row decoder with word-line drivers | 72.01 x 12.00 | 864 | 1.688 |
| array block + row decoder | - | 1397 | 2.728 |
| dense four-level array, toolchain notes (core, 0.49 um word-line pitch) | - | - | 0.75 |
| OpenRAM ROM, 1 KB (sky130) | - | - | 2.60 |

- **Core.** The core is 1.69 um2 a cell. The toolchain notes' dense array is 1.50 um2; the
  difference is the 0.55 um word-line pitch, against 0.49 um there.
- **Decoder.** At 512 bits the row decoder is larger than the array. Its per-row part takes
  44 um of its 72 um width; the predecoders and their vertical lines take the other 28 um.
  Moving the predecoders under the chains was not tried.
- **Comparison.** The array block with the decoder, at 2.7 um2/bit, is near OpenRAM's 2.6 at
  1 KB. That figure includes OpenRAM's full periphery, which these blocks do not have yet (column
  mux, sense channels, references, control).
