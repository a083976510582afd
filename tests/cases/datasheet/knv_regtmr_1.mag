magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797750000
<< checkpaint >>
rect 0 0 9216 756
use knv_th22n_1  XQ0A
timestamp 1797723821
transform 1 0 0 0 1 0
box 0 0 864 756
use knv_tap_1  XT0
timestamp 1797709868
transform 1 0 2208 0 1 0
box 0 0 192 756
use knv_tap_1  XT1
timestamp 1797709868
transform -1 0 7008 0 1 0
box 0 0 192 756
<< properties >>
string FIXED_BBOX 0 0 9216 756
string knevra_case the tap subcells of knv_regtmr_1 for the datasheet tests, not a layout
<< end >>
