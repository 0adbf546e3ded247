v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -100 40 -100 {}
L 4 40 -100 40 100 {}
L 4 40 100 -40 100 {}
L 4 -40 100 -40 -100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=wwl dir=in}
L 4 -60 -80 -40 -80 {}
T {wwl} -35 -86 0 0 0.2 0.2 {}
B 5 -62.5 -57.5 -57.5 -52.5 {name=wbl dir=inout}
L 4 -60 -55 -40 -55 {}
T {wbl} -35 -61 0 0 0.2 0.2 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=wblb dir=inout}
L 4 -60 -30 -40 -30 {}
T {wblb} -35 -36 0 0 0.2 0.2 {}
B 5 -62.5 -7.5 -57.5 -2.5 {name=rwl dir=in}
L 4 -60 -5 -40 -5 {}
T {rwl} -35 -11 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=rbl dir=inout}
L 4 -60 20 -40 20 {}
T {rbl} -35 14 0 0 0.2 0.2 {}
B 5 -62.5 42.5 -57.5 47.5 {name=VDD dir=inout}
L 4 -60 45 -40 45 {}
T {VDD} -35 39 0 0 0.2 0.2 {}
B 5 -62.5 67.5 -57.5 72.5 {name=VSS dir=inout}
L 4 -60 70 -40 70 {}
T {VSS} -35 64 0 0 0.2 0.2 {}
T {@symname} -35 -125 0 0 0.2 0.2 {}
T {@name} -35 105 0 0 0.2 0.2 {}
