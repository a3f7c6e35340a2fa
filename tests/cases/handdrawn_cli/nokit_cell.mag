magic
tech nokit
magscale 1 2
timestamp 0
<< locali >>
rect 20 100 54 200
<< properties >>
string FIXED_BBOX 0 0 92 544
<< end >>
