magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 40 100 74 300
rect 94 100 128 300
<< metal1 >>
rect 200 100 228 300
rect 248 100 276 300
<< labels >>
flabel locali 40 150 74 250 0 FreeSans 0 0 0 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 400 400
<< end >>
