magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 958 582
<< properties >>
string FIXED_BBOX 0 0 920 544
<< end >>
