v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=A}
C {opin.sym} -200 40 0 0 {name=p1 lab=Y}
C {iopin.sym} -200 80 0 0 {name=p2 lab=VGND}
C {iopin.sym} -200 120 0 0 {name=p3 lab=VNB}
C {iopin.sym} -200 160 0 0 {name=p4 lab=VPB}
C {iopin.sym} -200 200 0 0 {name=p5 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 0 0 0 {name=MP0 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l4 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 0 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 260 -30 0 1 {name=l6 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 260 0 0 1 {name=l7 sig_type=std_logic lab=VPB}
