* rc_once: the same layout's R+C netlist as Magic writes it (ext2sim, extresist, ext2spice
* extresist on). Each R network's nodes get caps to vss that together carry the net's coupling
* C again (Magic's resis moves every coupling cap to the substrate node), while the coupling
* caps stay on the main node:
*   a: coupling 3.5 fF; resistor nodes 1 + 1.5 + 0.75 = 3.25 fF; the main node's share
*      0.25 fF rides on its ground cap (4 + 0.25). Total 11 fF against 7.5.
*   b: coupling 2 fF, all of it on the resistor nodes (0.8 + 1.2); main share 0. 7 against 5.
*   c: no R network, untouched: 2.5.
*   d: no ground C of its own; its coupling 0.5 fF sits on d.t0. 1 against 0.5.
*   vss: a resistor network with a cap from one of its nodes to vss itself (0.7 fF).
.subckt rc_once a b c d vss
X0 a.t0 c vss.t0 vss.t0 sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.42 l=0.15
X1 b.t0 d.t0 vss.t1 vss.t1 sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.42
+ l=0.15
R0 a a.n1 120.5
R1 a.n1 a.t0 40
R2 a.n1 a.n2 85
R3 b b.n1 60
R4 b.n1 b.t0 30
R5 d d.t0 200
R6 vss vss.n1 2
R7 vss.n1 vss.t0 1.5
R8 vss.n1 vss.t1 1.5
C0 a b 2f
C1 a c 1f
C2 a d 0.5f
C3 a vss 4.25f $ **FLOATING
C4 b vss 3f
C5 c vss 1.5f
C6 a.t0 vss 1f
C7 a.n1 vss 1.5f
C8 a.n2 vss 0.75f
C9 b.t0 vss 0.8f
C10 b.n1 vss 1.2f
C11 d.t0 vss 0.5f
C12 vss.n1 vss 0.7f
.ends
