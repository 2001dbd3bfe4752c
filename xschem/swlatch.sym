v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist swlatch"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDDA dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSSA dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=W dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=SET dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RESET dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=Q dir=out}
B 5 77.5 7.5 82.5 12.5 {name=QB dir=out}
T {VDDA} -55 -47 0 0 0.15 0.15 {}
T {W} -55 -27 0 0 0.15 0.15 {}
T {SET} -55 -7 0 0 0.15 0.15 {}
T {RESET} -55 13 0 0 0.15 0.15 {}
T {VSSA} -55 33 0 0 0.15 0.15 {}
T {Q} 55 -17 0 1 0.15 0.15 {}
T {QB} 55 3 0 1 0.15 0.15 {}
T {@symname} -20 -70 0 0 0.2 0.2 {}
T {@name} -20 55 0 0 0.2 0.2 {}
