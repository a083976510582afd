magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797709813
<< nwell >>
rect -48 350 240 834
<< metal1 >>
rect 0 712 192 800
rect 0 -44 192 44
<< labels >>
flabel metal1 0 712 192 800 0 FreeSans 160 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 0 -44 192 44 0 FreeSans 160 0 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 756
string MASKHINTS_PSD -14 352 206 720 -15 -36 206 36
<< end >>
