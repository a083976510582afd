magic
tech ihp-sg13g2
timestamp 1797709813
<< checkpaint >>
rect -1024 -825 1216 1417
rect -1000 -1022 1192 -825
<< nwell >>
rect -24 175 216 417
<< metal1 >>
rect 0 356 192 400
rect 0 -22 192 22
<< labels >>
flabel metal1 0 356 192 400 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 0 -22 192 22 0 FreeSans 80 0 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 378
string MASKHINTS_PSD -7 176 199 360 -7 -18 199 18
<< end >>
