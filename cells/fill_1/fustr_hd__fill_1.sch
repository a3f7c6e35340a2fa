v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VGND}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VNB}
C {iopin.sym} -200 80 0 0 {name=p2 lab=VPB}
C {iopin.sym} -200 120 0 0 {name=p3 lab=VPWR}
