magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
use knv_tap_1  knv_tap_1_0
timestamp 0
transform 0 1 1920 -1 0 0
box 0 0 192 756
use knv_tap_1  knv_tap_1_1
timestamp 0
transform -1 0 6144 0 1 0
box 0 0 192 756
<< end >>
