magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 100 60 134 110
rect 100 144 134 160
<< viali >>
rect 100 110 134 144
<< metal1 >>
rect 94 98 140 156
<< labels >>
flabel metal1 94 98 140 156 0 FreeSans 0 0 0 0 Y
port 1 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 400 400
<< end >>
