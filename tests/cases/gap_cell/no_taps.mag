magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
<< end >>
