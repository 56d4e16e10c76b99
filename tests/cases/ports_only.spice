* the slice ports only: lets a bench deck be rendered without a netlist build
.subckt spine vdd vss vdd_cmp vdd_wl vdd_csel vdd_pre vdd_rwl vdd_sae wl0_in wl1_in wl2_in wl3_in csel0_in csel1_in pre_b_in rwl_in sae_in wl0 wl1 wl2 wl3 csel0 csel1 pre_b rwl sae q1 q0 dl ref_r01 ref_r12 ref_r23
.ends spine
