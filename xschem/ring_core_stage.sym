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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -40 -30 -40 30 {}
L 4 -40 -30 0 0 {}
L 4 -40 30 0 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=direct dir=out}
B 5 97.5 17.5 102.5 22.5 {name=skip dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vring dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {in} -75 -8 0 0 0.2 0.2 {}
T {direct} 75 -28 0 1 0.2 0.2 {}
T {skip} 75 12 0 1 0.2 0.2 {}
T {vring} 5 -56 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {@symname} -80 64 0 0 0.2 0.2 {}
