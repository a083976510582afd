magic
tech ihp-sg13g2
timestamp 1797709813
<< checkpaint >>
rect -1024 -825 1072 1417
rect -1000 -1022 1048 -825
<< nwell >>
rect -24 175 72 417
<< metal1 >>
rect 0 356 48 400
rect 0 -22 48 22
<< labels >>
flabel metal1 0 356 48 400 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 0 -22 48 22 0 FreeSans 80 0 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 48 378
string MASKHINTS_PSD -7 176 55 360 -7 -18 55 18
<< end >>
