v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -110 60 -110 60 110 -60 110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=A0 dir=in}
T {A0} -57.5 -95 0 0 0.2 0.2 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=A1 dir=in}
T {A1} -57.5 -75 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=A2 dir=in}
T {A2} -57.5 -55 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=A3 dir=in}
T {A3} -57.5 -35 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=A4 dir=in}
T {A4} -57.5 -15 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=A5 dir=in}
T {A5} -57.5 5 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=A6 dir=in}
T {A6} -57.5 25 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=A7 dir=in}
T {A7} -57.5 45 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=CLK dir=in}
T {CLK} -57.5 65 0 0 0.2 0.2 {}
L 4 80 -90 60 -90 {}
B 5 77.5 -92.5 82.5 -87.5 {name=X dir=out}
T {X} 57.5 -95 0 1 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=VBK dir=in}
T {VBK} -57.5 85 0 0 0.2 0.2 {}
L 4 80 -70 60 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=VGND dir=inout}
T {VGND} 57.5 -75 0 1 0.2 0.2 {}
L 4 80 -50 60 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=VNB dir=inout}
T {VNB} 57.5 -55 0 1 0.2 0.2 {}
L 4 80 -30 60 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=VPB dir=inout}
T {VPB} 57.5 -35 0 1 0.2 0.2 {}
L 4 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=VPWR dir=inout}
T {VPWR} 57.5 -15 0 1 0.2 0.2 {}
T {@symname} 0 -130 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 112.5 0 0 0.2 0.2 {hcenter=true}
