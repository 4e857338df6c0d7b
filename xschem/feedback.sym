v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 -80 0 -60 0 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=INP dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INN dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=XP dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=XN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=REF dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -30 20 0 0 0.25 0.25 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
T {INP} -55 -66 0 0 0.15 0.15 {}
T {INN} -55 -46 0 0 0.15 0.15 {}
T {REF} -55 -6 0 0 0.15 0.15 {}
T {XP} 35 -66 0 0 0.15 0.15 {}
T {XN} 35 -46 0 0 0.15 0.15 {}
T {OUT} 30 -6 0 0 0.15 0.15 {}
T {VSS} -10 65 0 0 0.15 0.15 {}
