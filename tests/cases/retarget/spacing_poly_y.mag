magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 100 60 300 90
rect 100 110 300 140
<< properties >>
string FIXED_BBOX 0 0 400 400
<< end >>
