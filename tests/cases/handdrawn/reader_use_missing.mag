magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 0 276 261
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
<< metal1 >>
rect 0 -48 276 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 17 276 48
rect 0 496 276 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 0 561 276 592
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
use reader_nosuch_sub  reader_nosuch_sub_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 100 400
<< labels >>
flabel metal1 0 -48 276 48 0 FreeSans 0 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 496 276 592 0 FreeSans 0 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 261 276 544 0 FreeSans 0 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 276 261 0 FreeSans 0 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string LEFclass CORE
string LEFsite unithd
string FIXED_BBOX 0 0 276 544
<< end >>
