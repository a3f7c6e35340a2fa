v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=A}
C {ipin.sym} -200 40 0 0 {name=p1 lab=A_N}
C {ipin.sym} -200 80 0 0 {name=p2 lab=B}
C {ipin.sym} -200 120 0 0 {name=p3 lab=B_N}
C {ipin.sym} -200 160 0 0 {name=p4 lab=CLK}
C {opin.sym} -200 200 0 0 {name=p5 lab=X}
C {opin.sym} -200 240 0 0 {name=p6 lab=X_N}
C {iopin.sym} -200 280 0 0 {name=p7 lab=VGND}
C {iopin.sym} -200 320 0 0 {name=p8 lab=VNB}
C {iopin.sym} -200 360 0 0 {name=p9 lab=VPB}
C {iopin.sym} -200 400 0 0 {name=p10 lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MPP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l4 sig_type=std_logic lab=D0}
C {lab_pin.sym} 220 0 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 260 -30 0 1 {name=l6 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 260 0 0 1 {name=l7 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 0 0 0 {name=MPK1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l8 sig_type=std_logic lab=D1}
C {lab_pin.sym} 460 0 0 0 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 500 -30 0 1 {name=l10 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 500 0 0 1 {name=l11 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=MPK0 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l12 sig_type=std_logic lab=D0}
C {lab_pin.sym} 700 0 0 0 {name=l13 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 740 -30 0 1 {name=l14 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 740 0 0 1 {name=l15 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNT0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l16 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 160 0 0 {name=l17 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 190 0 1 {name=l18 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 160 0 1 {name=l19 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 240 160 0 0 {name=MNT1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 130 0 1 {name=l20 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 160 0 0 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} 260 190 0 1 {name=l22 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 260 160 0 1 {name=l23 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 480 160 0 0 {name=MNT2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 130 0 1 {name=l24 sig_type=std_logic lab=D0}
C {lab_pin.sym} 460 160 0 0 {name=l25 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 500 190 0 1 {name=l26 sig_type=std_logic lab=N1}
C {lab_pin.sym} 500 160 0 1 {name=l27 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 720 160 0 0 {name=MNT3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 130 0 1 {name=l28 sig_type=std_logic lab=D0}
C {lab_pin.sym} 700 160 0 0 {name=l29 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 740 190 0 1 {name=l30 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 740 160 0 1 {name=l31 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNF0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l32 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} -20 320 0 0 {name=l33 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 350 0 1 {name=l34 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 320 0 1 {name=l35 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 240 320 0 0 {name=MNF1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 290 0 1 {name=l36 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 220 320 0 0 {name=l37 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 260 350 0 1 {name=l38 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 260 320 0 1 {name=l39 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 480 320 0 0 {name=MNO1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 290 0 1 {name=l40 sig_type=std_logic lab=X}
C {lab_pin.sym} 460 320 0 0 {name=l41 sig_type=std_logic lab=D1}
C {lab_pin.sym} 500 350 0 1 {name=l42 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 500 320 0 1 {name=l43 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 320 0 0 {name=MPO1 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 740 350 0 1 {name=l44 sig_type=std_logic lab=X}
C {lab_pin.sym} 700 320 0 0 {name=l45 sig_type=std_logic lab=D1}
C {lab_pin.sym} 740 290 0 1 {name=l46 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 740 320 0 1 {name=l47 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNO0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l48 sig_type=std_logic lab=X_N}
C {lab_pin.sym} -20 480 0 0 {name=l49 sig_type=std_logic lab=D0}
C {lab_pin.sym} 20 510 0 1 {name=l50 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 480 0 1 {name=l51 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 480 0 0 {name=MPO0 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 260 510 0 1 {name=l52 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 220 480 0 0 {name=l53 sig_type=std_logic lab=D0}
C {lab_pin.sym} 260 450 0 1 {name=l54 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 260 480 0 1 {name=l55 sig_type=std_logic lab=VPB}
