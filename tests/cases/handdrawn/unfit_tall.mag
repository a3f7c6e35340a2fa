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
rect 75 17 109 63
rect 151 63 167 97
rect 201 63 217 97
rect 75 97 109 131
rect 151 97 217 131
rect 151 131 167 165
rect 201 131 217 165
rect 75 165 109 181
rect 151 165 217 315
rect 49 215 65 249
rect 99 215 115 249
rect 75 299 109 315
rect 151 315 167 349
rect 201 315 217 349
rect 75 349 109 383
rect 151 349 217 383
rect 151 383 167 417
rect 201 383 217 417
rect 75 417 109 451
rect 151 417 217 451
rect 151 451 167 485
rect 201 451 217 485
rect 75 485 109 527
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
rect 63 47 123 63
rect 153 47 213 63
rect 63 63 75 97
rect 109 63 123 97
rect 153 63 167 97
rect 201 63 213 97
rect 63 97 123 131
rect 153 97 213 131
rect 63 131 75 165
rect 109 131 123 165
rect 153 131 167 165
rect 201 131 213 165
rect 63 165 123 177
rect 153 165 213 177
<< scnmos >>
rect 123 47 153 177
<< pdiff >>
rect 63 297 123 315
rect 153 297 213 315
rect 63 315 75 349
rect 109 315 123 349
rect 153 315 167 349
rect 201 315 213 349
rect 63 349 123 383
rect 153 349 213 383
rect 63 383 75 417
rect 109 383 123 417
rect 153 383 167 417
rect 201 383 213 417
rect 63 417 123 451
rect 153 417 213 451
rect 63 451 75 485
rect 109 451 123 485
rect 153 451 167 485
rect 201 451 213 485
rect 63 485 123 497
rect 153 485 213 497
<< scpmoshvt >>
rect 123 297 153 497
<< poly >>
rect 123 21 153 47
rect 123 177 153 199
rect 55 199 153 215
rect 55 215 65 249
rect 99 215 153 249
rect 55 249 153 265
rect 123 265 153 297
rect 123 497 153 523
<< polycont >>
rect 65 215 99 249
<< ndiffc >>
rect 75 63 109 97
rect 167 63 201 97
rect 75 131 109 165
rect 167 131 201 165
<< pdiffc >>
rect 75 315 109 349
rect 167 315 201 349
rect 75 383 109 417
rect 167 383 201 417
rect 75 451 109 485
rect 167 451 201 485
<< labels >>
flabel metal1 0 -48 276 48 0 FreeSans 0 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 496 276 592 0 FreeSans 0 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 261 276 544 0 FreeSans 0 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 276 261 0 FreeSans 0 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 49 215 115 249 0 FreeSans 0 0 0 0 A
port 5 nsew signal input
flabel locali 151 63 217 485 0 FreeSans 0 0 0 0 Y
port 6 nsew signal output
<< properties >>
string LEFclass CORE
string LEFsite unithd
string FIXED_BBOX 0 0 276 544
<< end >>
