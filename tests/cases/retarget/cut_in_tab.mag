magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 66 64 100 98
<< viali >>
rect 66 64 100 98
<< metal1 >>
rect 0 0 200 46
rect 60 46 106 64
rect 60 64 66 98
rect 100 64 106 98
rect 60 98 106 112
<< properties >>
string FIXED_BBOX 0 0 400 400
<< end >>
