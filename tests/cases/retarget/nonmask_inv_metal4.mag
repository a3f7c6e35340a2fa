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
rect 75 17 109 85
rect 167 69 201 85
rect 75 119 109 135
rect 167 119 201 403
rect 29 207 115 223
rect 29 223 81 257
rect 29 257 115 273
rect 75 387 109 403
rect 75 437 109 527
rect 167 437 201 453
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
<< ndiff >>
rect 63 60 123 85
rect 153 60 213 85
rect 63 85 75 119
rect 109 85 123 119
rect 153 85 167 119
rect 201 85 213 119
rect 63 119 123 144
rect 153 119 213 144
<< nmos >>
rect 123 60 153 144
<< pdiff >>
rect 63 356 123 403
rect 153 356 213 403
rect 63 403 75 437
rect 109 403 123 437
rect 153 403 167 437
rect 201 403 213 437
rect 63 437 123 484
rect 153 437 213 484
<< pmoshvt >>
rect 123 356 153 484
<< poly >>
rect 123 34 153 60
rect 123 144 153 207
rect 71 207 153 223
rect 71 223 81 257
rect 115 223 153 257
rect 71 257 153 273
rect 123 273 153 356
rect 123 484 153 510
<< polycont >>
rect 81 223 115 257
<< ndiffc >>
rect 75 85 109 119
rect 167 85 201 119
<< pdiffc >>
rect 75 403 109 437
rect 167 403 201 437
<< metal4 >>
rect 240 300 241 301
<< labels >>
flabel metal1 0 -48 276 48 0 FreeSans 0 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 496 276 592 0 FreeSans 0 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 261 276 544 0 FreeSans 0 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 276 261 0 FreeSans 0 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 29 207 115 273 0 FreeSans 0 0 0 0 A
port 5 nsew signal input
flabel locali 167 180 201 320 0 FreeSans 0 0 0 0 Y
port 6 nsew signal output
<< properties >>
string LEFclass CORE
string LEFsite unithd
string FIXED_BBOX 0 0 276 544
<< end >>
