# Knevra layout template, sourced by every flow script and test

# row and site
set template(row_height)     3.78
set template(site_name)      KnevraSite
set template(site_width)     0.48
set template(site_symmetry)  Y

# supply rails, Metal1, centred on the row edges
set template(rail_layer)     Metal1
set template(rail_width)     0.44
set template(vss_y)          0.0
set template(vdd_y)          3.78

# routing tracks on the kit's grid
set template(htrack_offset)  0.0
set template(htrack_pitch)   0.42
set template(htrack_layers)  {Metal1 Metal3 Metal5}
set template(vtrack_offset)  0.0
set template(vtrack_pitch)   0.48
set template(vtrack_layers)  {Metal2 Metal4}

# Tracks 0 and 9 lie under the rails, and a Via1 pad on track 1 or 8 would
# come 0.095 um from a rail, so pins use tracks 2 to 7 only.
set template(pin_layer)      Metal1
set template(pin_track_first) 2
set template(pin_track_last)  7

# wells of gate cells
set template(nwell_bottom)   1.75
set template(nwell_top)      4.17
set template(nwell_overhang) 0.24

# pSD bands {bottom top} over the PMOS and under VSS, drawn in every cell as
# MASKHINTS_PSD and reaching psd_overhang past each side
set template(psd_bands)      {{1.76 3.60} {-0.18 0.18}}
set template(psd_overhang)   0.07

# Diffusion keeps this far from the cell's sides, so that neighbours'
# diffusions stay 0.24 um apart (rule Act.b)
set template(diffusion_inset) 0.12

# Taps: the block script places them itself at the positions of flow/taps.tcl,
# a checkerboard with alternate rows offset by half the in-row spacing and a
# tap at both ends of every row. OpenROAD's tapcell lays down another pattern.
set template(tap_method)     place
set template(tap_cell)       knv_tap_1
set template(tap_spacing)    55.68
set template(tap_max_distance) 20.0
set template(tap_cell_width) 0.96

# Widest cell that a gap between taps must hold, and the bit-slice pitch,
# its width in whole sites
set template(gap_cell)       knv_regtmr_1
set template(slice_pitch)    37.44

# characterisation point for Verilog specify delays
set template(nominal_slew_ns) 0.0186
set template(nominal_load_pf) 0.005
