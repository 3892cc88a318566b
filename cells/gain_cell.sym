v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WL dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=WBL dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=X dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {WL} -55 -26 0 0 0.2 0.2 {}
T {WBL} -55 -6 0 0 0.2 0.2 {}
T {X} 45 -26 0 0 0.2 0.2 {}
T {VSS} 30 14 0 0 0.2 0.2 {}
T {@symname} -40 -70 0 0 0.25 0.25 {}
T {@name} -20 45 0 0 0.2 0.2 {}
