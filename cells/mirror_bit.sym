v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 4 -80 -10 -60 -10 {}
T {SL} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {SLB} -55 4 0 0 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {RL} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
T {VSS} 55 4 0 1 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=SL dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=SLB dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=RL dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
T {@symname} -50 -60 0 0 0.25 0.25 {}
T {@name} -20 35 0 0 0.2 0.2 {}
