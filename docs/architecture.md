# Agquar code map

| stage | folder | what lives there |
|---|---|---|
| process | agquar/process/sky130.py | every SKY130 layer number and rule value; model names; corner/lib paths |
| design | agquar/design/sizes.yaml | every device size and bench timing value (one source of truth) |
| spec | agquar/spec/spec.yaml, check.py, conditions.py, not_yet_met.yaml | the specification's table (each row's `spec` figure beside its limit), corners, supply, seeds and inventory as data; the checker; the one not-yet-met list |
| cells | agquar/cells/ | primitives.py (MOS, contact, tap, well); one module per block with its schematic beside it |
| array | agquar/array/ | hex image reader, slice assembly (netlist + layout), row/channel layout engine |
| benches | agquar/benches/ | ngspice bench templates and runners (figures by .meas in the decks), the 16x16 array's load on the control lines, numpy column model |
| cross-checks | agquar/benches/xcheck/ | decks written apart from the flow that measure each reported figure a second way, with no template or analysis code of the flow's; what they do share (netlists, spec, sizes, some data) is listed in run.py's docstring |
| sign-off | agquar/signoff/ | KLayout + Magic DRC, Magic extraction, netgen LVS |
| views | agquar/views/ | LEF, Liberty, behavioural Verilog (not built yet: on the not-yet-met list) |
| reports | reports/long.md | the last long-form run: each row at each corner, worst corner named |

Conventions
- Python is `python3` (3.11); `python3 -m agquar.<module>`; klayout.db from pip `klayout`.
- Flow output goes to a run folder `build/<run>/`; never share one between parallel runs.
- Devices in netlists: `X<name> d g s b sky130_fd_pr__<model> W=<um> L=<um> nf=1 m=1`.
- Models: nfet_01v8_lvt (cells, refs, mux, logic), pfet_01v8_lvt (precharge, logic; L >= 0.35),
  nfet_03v3_nvt (bitline loads, L 0.5..0.9).
- Net names: lower case `[a-z0-9_]`; supplies `vdd`, `vss`.
