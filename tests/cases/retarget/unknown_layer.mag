magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 40 100 74 300
<< unobtainium >>
rect 94 100 128 300
<< properties >>
string FIXED_BBOX 0 0 400 400
<< end >>
