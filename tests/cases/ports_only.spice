* the slice ports only: lets a bench deck be rendered without a netlist build
.subckt spine vdd vss wl0 wl1 wl2 wl3 csel0 csel1 pre_b rwl sae q1 q0 dl ref_r01 ref_r12 ref_r23
.ends spine
