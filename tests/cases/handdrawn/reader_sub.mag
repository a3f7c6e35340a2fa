magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 60 150 90 400
<< locali >>
rect 10 100 44 300
<< labels >>
flabel locali 10 100 44 300 0 FreeSans 0 0 0 0 SUBLABEL
<< properties >>
string FIXED_BBOX 0 0 100 400
<< end >>
