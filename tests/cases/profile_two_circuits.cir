* profile fixture: a diode clamp with rejected steps; mc_source and reset restart the counters
V1 in 0 pulse(-5 5 0 1p 1p 5n 10n)
R1 in out 100
D1 out 0 dmod
C1 out 0 10p
L1 out x 1u
C2 x 0 1p
.model dmod d(is=1e-14 cjo=1p tt=1n)
.control
set num_threads=1
tran 1n 200n
op
tran 1n 100n
setseed 3
mc_source
tran 1n 600n
reset
tran 1n 200n
quit 0
.endc
.end
