v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -180 60 -180 60 180 -60 180 -60 -180 {}
L 4 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=A0 dir=in}
T {A0} -57.5 -165 0 0 0.2 0.2 {}
L 4 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=A1 dir=in}
T {A1} -57.5 -145 0 0 0.2 0.2 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=A2 dir=in}
T {A2} -57.5 -125 0 0 0.2 0.2 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=A3 dir=in}
T {A3} -57.5 -105 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=A4 dir=in}
T {A4} -57.5 -85 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=A5 dir=in}
T {A5} -57.5 -65 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A6 dir=in}
T {A6} -57.5 -45 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A7 dir=in}
T {A7} -57.5 -25 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A8 dir=in}
T {A8} -57.5 -5 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=A9 dir=in}
T {A9} -57.5 15 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=A10 dir=in}
T {A10} -57.5 35 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=A11 dir=in}
T {A11} -57.5 55 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=A12 dir=in}
T {A12} -57.5 75 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=A13 dir=in}
T {A13} -57.5 95 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=A14 dir=in}
T {A14} -57.5 115 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=A15 dir=in}
T {A15} -57.5 135 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=CLK dir=in}
T {CLK} -57.5 155 0 0 0.2 0.2 {}
L 4 80 -160 60 -160 {}
B 5 77.5 -162.5 82.5 -157.5 {name=X dir=out}
T {X} 57.5 -165 0 1 0.2 0.2 {}
L 4 80 -140 60 -140 {}
B 5 77.5 -142.5 82.5 -137.5 {name=VGND dir=inout}
T {VGND} 57.5 -145 0 1 0.2 0.2 {}
L 4 80 -120 60 -120 {}
B 5 77.5 -122.5 82.5 -117.5 {name=VNB dir=inout}
T {VNB} 57.5 -125 0 1 0.2 0.2 {}
L 4 80 -100 60 -100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=VPB dir=inout}
T {VPB} 57.5 -105 0 1 0.2 0.2 {}
L 4 80 -80 60 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=VPWR dir=inout}
T {VPWR} 57.5 -85 0 1 0.2 0.2 {}
T {@symname} 0 -200 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 182.5 0 0 0.2 0.2 {hcenter=true}
