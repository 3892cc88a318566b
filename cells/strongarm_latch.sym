v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ENB dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=FLAG dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
T {INP} -55 -46 0 0 0.2 0.2 {}
T {INN} -55 -26 0 0 0.2 0.2 {}
T {CLK} -55 14 0 0 0.2 0.2 {}
T {ENB} -55 34 0 0 0.2 0.2 {}
T {FLAG} 25 -46 0 0 0.2 0.2 {}
T {VDD} 30 14 0 0 0.2 0.2 {}
T {VSS} 30 34 0 0 0.2 0.2 {}
T {@symname} -50 -90 0 0 0.25 0.25 {}
T {@name} -20 65 0 0 0.2 0.2 {}
