magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 0 368 261
<< locali >>
rect 0 -30 368 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 17 368 30
rect 39 30 73 85
rect 295 69 329 85
rect 39 119 73 135
rect 295 119 329 135
rect 167 135 329 169
rect 167 169 201 427
rect 34 231 50 265
rect 84 231 100 265
rect 268 300 284 334
rect 318 300 334 334
rect 39 411 73 427
rect 295 411 329 427
rect 39 461 73 514
rect 167 461 201 477
rect 295 461 329 514
rect 0 514 368 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 0 561 368 574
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
rect 27 60 90 85
rect 120 60 248 144
rect 278 60 341 85
rect 27 85 39 119
rect 73 85 90 119
rect 278 85 295 119
rect 329 85 341 119
rect 27 119 90 144
rect 278 119 341 144
<< pdiff >>
rect 27 402 90 427
rect 120 402 248 427
rect 278 402 341 427
rect 27 427 39 461
rect 73 427 90 461
rect 120 427 167 461
rect 201 427 248 461
rect 278 427 295 461
rect 329 427 341 461
rect 27 461 90 486
rect 120 461 248 486
rect 278 461 341 486
<< nmos >>
rect 90 60 120 144
rect 248 60 278 144
<< pmoshvt >>
rect 90 402 120 486
rect 248 402 278 486
<< poly >>
rect 90 34 120 60
rect 248 34 278 60
rect 90 144 120 215
rect 248 144 278 284
rect 40 215 120 231
rect 40 231 50 265
rect 84 231 120 265
rect 40 265 120 281
rect 90 281 120 402
rect 248 284 328 300
rect 248 300 284 334
rect 318 300 328 334
rect 248 334 328 350
rect 248 350 278 402
rect 90 486 120 512
rect 248 486 278 512
<< polycont >>
rect 50 231 84 265
rect 284 300 318 334
<< ndiffc >>
rect 39 85 73 119
rect 295 85 329 119
<< pdiffc >>
rect 39 427 73 461
rect 167 427 201 461
rect 295 427 329 461
<< labels >>
flabel metal1 0 -48 368 48 0 FreeSans 0 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 496 368 592 0 FreeSans 0 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 261 368 544 0 FreeSans 0 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 368 261 0 FreeSans 0 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 34 231 100 265 0 FreeSans 0 0 0 0 A
port 5 nsew signal input
flabel locali 268 300 334 334 0 FreeSans 0 0 0 0 B
port 6 nsew signal input
flabel locali 167 200 201 400 0 FreeSans 0 0 0 0 Y
port 7 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 368 203
string MASKHINTS_PSDM 0 271 368 582
string MASKHINTS_HVTP 0 250 368 544
string LEFclass CORE
string LEFsite unithd
string FIXED_BBOX 0 0 368 544
<< end >>
