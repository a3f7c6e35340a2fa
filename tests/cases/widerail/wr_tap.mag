magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 130 582
<< pwell >>
rect 0 0 92 261
<< locali >>
rect 0 -30 92 -17
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 17 92 30
rect 29 30 63 99
rect 29 133 63 149
rect 29 399 63 415
rect 29 449 63 514
rect 0 514 92 527
rect 0 527 29 561
rect 63 527 92 561
rect 0 561 92 574
<< metal1 >>
rect 0 -48 92 -17
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 17 92 48
rect 0 496 92 527
rect 0 527 29 561
rect 63 527 92 561
rect 0 561 92 592
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
<< psubdiff >>
rect 29 63 63 99
rect 29 133 63 170
<< psubdiffcont >>
rect 29 99 63 133
<< nsubdiff >>
rect 29 380 63 415
rect 29 449 63 481
<< nsubdiffcont >>
rect 29 415 63 449
<< labels >>
flabel metal1 0 -48 92 48 0 FreeSans 0 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 496 92 592 0 FreeSans 0 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string MASKHINTS_NSDM 0 -38 92 38 0 279 92 506
string MASKHINTS_PSDM 0 38 92 195 0 506 92 582
string MASKHINTS_HVTP 0 250 92 544
string LEFclass CORE WELLTAP
string LEFsite unithd
string FIXED_BBOX 0 0 92 544
<< end >>
