* reduce_twonets: a small R+C netlist named the way Magic's extresist names nets (main node a,
* resistor nodes a.n1, device terminals a.t0), for agquar.signoff.reduce. Two signal nets a and
* b with R networks, a supply net vss with one, caps to vss on every node and coupling caps
* between a's and b's resistor nodes. Every resistor node's time constant is under 1e-15 s.
* Totals (fF), each net's C to other nets: a 0.359, b 0.232, g 0.1, vss 0.667;
* coupling between a and b 0.012 (C6 + C7 + C8).
* DC resistance (ohm): a to a.t0 24.5, a to a.t1 35.5, a.t0 to a.t1 19, b to b.t0 35,
* vss to vss.t0 0.75, vss.t0 to vss.t1 0.5.
.subckt twonets a b g vss
X0 a.t0 g vss.t0 vss.t0 sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.42 l=0.15
X1 b.t0 a.t1 vss.t1 vss.t1 sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.42
+ l=0.15
R0 a a.n1 12.5
R1 a.n1 a.n2 8
R2 a.n2 a.t0 4
R3 a.n2 a.n3 6
R4 a.n3 a.t1 9
R5 b b.n1 20
R6 b.n1 b.n2 10
R7 b.n2 b.t0 5
R8 vss vss.n1 0.5
R9 vss.n1 vss.t0 0.25
R10 vss.n1 vss.t1 0.25
C0 a.n1 vss 0.02f
C1 a.n2 vss 0.015f
C2 a.n3 vss 0.01f
C3 a vss 0.3f $ **FLOATING
C4 b.n1 vss 0.012f
C5 b.n2 vss 0.008f
C6 a.n1 b.n1 0.005f
C7 a.n2 b.n2 0.004f
C8 a.n3 b.n1 0.003f
C9 g vss 0.1f
C10 vss.n1 a.n1 0.002f
C11 b vss 0.2f
.ends
* a second subckt, not the one reduced: passed through as it is
.subckt other p q
R0 p p.n1 5
R1 p.n1 q 5
.ends other
