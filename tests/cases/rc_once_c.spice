* rc_once: C-only netlist, as Magic's ext2spice writes it (extresist off).
* Nets: a, b (wires), c (short stub), d (no cap to ground), vss (ground and substrate).
* Totals (fF): a 7.5 = 4 ground + 3.5 coupling; b 5; c 2.5; d 0.5; vss 8.5.
.subckt rc_once a b c d vss
X0 a c vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.42 l=0.15
X1 b d vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.42 l=0.15
C0 a b 2f
C1 a c 1f
C2 a d 0.5f
C3 a vss 4f $ **FLOATING
C4 b vss 3f
C5 c vss 1.5f
.ends
