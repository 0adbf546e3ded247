v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=hold dir=in}
L 4 -100 -80 -80 -80 {}
T {hold} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=pre dir=in}
L 4 -100 -50 -80 -50 {}
T {pre} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trim0 dir=in}
L 4 -100 -20 -80 -20 {}
T {trim0} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=trim1 dir=in}
L 4 -100 10 -80 10 {}
T {trim1} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=trim2 dir=in}
L 4 -100 40 -80 40 {}
T {trim2} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=trim3 dir=in}
L 4 -100 70 -80 70 {}
T {trim3} -75 64 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=pulse dir=out}
L 4 80 0 100 0 {}
T {pulse} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 -120 0 -100 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 100 0 120 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
T {@symname} -40 110 0 0 0.2 0.2 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
