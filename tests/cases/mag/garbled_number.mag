magic
tech ihp-sg13g2
timestamp 1797709813
<< nwell >>
rect -24 175 120 417
<< metal1 >>
rect 0 356 96 400
rect 0 -22 96 22
<< labels >>
flabel metal1 0 356 96 400 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 0 -22 96 22 0 FreeSans 80 0 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 378
string MASKHINTS_PSD -7 176 1O3 360 -7 -18 103 18
<< end >>
