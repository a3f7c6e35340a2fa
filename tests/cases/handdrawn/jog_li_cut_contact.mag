magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 0 368 261
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 75 17 109 85
rect 151 85 167 119
rect 201 85 271 119
rect 305 85 321 119
rect 75 119 109 135
rect 219 119 252 387
rect 29 207 115 223
rect 29 223 81 257
rect 29 257 115 273
rect 75 387 109 403
rect 219 387 252 403
rect 75 437 109 527
rect 219 437 252 453
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
<< metal1 >>
rect 0 -48 368 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 17 368 48
rect 0 496 368 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 0 561 368 592
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
<< ndiff >>
rect 63 60 123 85
rect 153 60 313 85
rect 63 85 75 119
rect 109 85 123 119
rect 153 85 167 119
rect 201 85 271 119
rect 305 85 313 119
rect 63 119 123 144
rect 153 119 313 144
<< nmos >>
rect 123 60 153 144
<< pdiff >>
rect 63 356 123 403
rect 153 356 265 403
rect 63 403 75 437
rect 109 403 123 437
rect 153 403 219 437
rect 253 403 265 437
rect 63 437 123 484
rect 153 437 265 484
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
rect 271 85 305 119
<< pdiffc >>
rect 75 403 109 437
rect 219 403 253 437
<< labels >>
flabel metal1 0 -48 368 48 0 FreeSans 0 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 496 368 592 0 FreeSans 0 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 261 368 544 0 FreeSans 0 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 368 261 0 FreeSans 0 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 29 207 115 273 0 FreeSans 0 0 0 0 A
port 5 nsew signal input
flabel locali 219 180 252 320 0 FreeSans 0 0 0 0 Y
port 6 nsew signal output
<< properties >>
string LEFclass CORE
string LEFsite unithd
string FIXED_BBOX 0 0 368 544
<< end >>
