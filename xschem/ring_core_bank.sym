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
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 -100 -75 -80 -75 {}
L 4 -100 -45 -80 -45 {}
L 4 -100 -15 -80 -15 {}
L 4 -100 15 -80 15 {}
L 4 -100 45 -80 45 {}
L 4 -100 75 -80 75 {}
L 4 0 100 0 120 {}
L 4 20 -60 60 -60 {}
L 4 20 -50 60 -50 {}
L 4 40 -60 40 -75 {}
L 4 40 -50 40 -35 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=node dir=inout}
B 5 -102.5 -77.5 -97.5 -72.5 {name=connect0 dir=in}
B 5 -102.5 -47.5 -97.5 -42.5 {name=connect1 dir=in}
B 5 -102.5 -17.5 -97.5 -12.5 {name=connect2 dir=in}
B 5 -102.5 12.5 -97.5 17.5 {name=keep0 dir=in}
B 5 -102.5 42.5 -97.5 47.5 {name=keep1 dir=in}
B 5 -102.5 72.5 -97.5 77.5 {name=keep2 dir=in}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {node} 5 -96 0 0 0.2 0.2 {}
T {connect0} -75 -83 0 0 0.15 0.15 {}
T {connect1} -75 -53 0 0 0.15 0.15 {}
T {connect2} -75 -23 0 0 0.15 0.15 {}
T {keep0} -75 7 0 0 0.15 0.15 {}
T {keep1} -75 37 0 0 0.15 0.15 {}
T {keep2} -75 67 0 0 0.15 0.15 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {@symname} -80 104 0 0 0.2 0.2 {}
