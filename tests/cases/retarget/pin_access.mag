magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 100 20 134 300
<< metal1 >>
rect 0 100 400 146
<< labels >>
flabel locali 100 20 134 300 0 FreeSans 0 0 0 0 CLK
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 400 400
<< end >>
