v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 7 0 -100 0 -80 {}
T {vdd} 4 -76 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 100 0 80 {}
T {vss} 4 64 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
L 7 -100 20 -80 20 {}
T {en} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=sae dir=in}
L 7 -100 50 -80 50 {}
T {sae} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
L 7 -100 -50 -80 -50 {}
T {inp} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
L 7 -100 -20 -80 -20 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=t dir=out}
L 7 80 -30 100 -30 {}
T {t} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=tb dir=out}
L 7 80 30 100 30 {}
T {tb} 75 24 0 1 0.2 0.2 {}
T {@symname} -70 -76 0 0 0.25 0.25 {}
T {@name} -70 84 0 0 0.25 0.25 {}
T {lvt preamp} -70 -30 0 0 0.15 0.15 {}
