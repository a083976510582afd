# Layout template

Our cells stand in rows of the same height as the kit's standard cells and use the kit's rails, tracks and well edges, so a row of Knevra cells can sit next to a row of sg13g2_stdcell gates and share its rails. Every number that the layout, the LEF writer and the block scripts need is kept in `template.tcl`, which each script sources. This note gives the reason for each of them. The keys below are the entries of the `template` array.

## Rows and sites

| Key | Value | Reason |
|---|---|---|
| `row_height` | 3.78 µm | nine horizontal tracks of 0.42 µm, the kit's own height |
| `site_name` | `KnevraSite` | a site of our own keeps our tapless cells out of rows that have no taps |
| `site_width` | 0.48 µm | one vertical track, as in the kit's site |
| `site_symmetry` | Y | as in the kit's site, so a cell can be mirrored left to right |

`KnevraSite` has the size of the kit's `CoreSite`, but the placer only puts our cells into rows made of our site. Those rows are the ones our block scripts build, with taps at the pitch given below. A kit row without our taps therefore cannot receive a Knevra cell by accident.

## Supply rails

| Key | Value | Reason |
|---|---|---|
| `rail_layer` | Metal1 | the kit's rail layer |
| `rail_width` | 0.44 µm | the kit's rail width |
| `vss_y` | 0 | VSS is centred on the bottom edge |
| `vdd_y` | 3.78 µm | VDD is centred on the top edge |

These are the kit's rails, so our rows can share rails with its cells. Because each rail is centred on a row edge, half of it belongs to the row below and half to the row above when rows are flipped.

## Routing tracks

| Key | Value | Layers |
|---|---|---|
| `htrack_offset`, `htrack_pitch` | y = 0.21 + 0.42 k µm | Metal1, Metal3 and Metal5 (`htrack_layers`) |
| `vtrack_offset`, `vtrack_pitch` | x = 0.24 + 0.48 k µm | Metal2 and Metal4 (`vtrack_layers`) |

A row holds nine horizontal tracks, from y = 0.21 µm to 3.57 µm. The first and the last lie under the rails (VSS covers y = −0.22 to 0.22 µm and VDD covers 3.56 to 4.00 µm). Vertical tracks fall in the middle of every site, one for each site.

## Pins

Every pin is drawn on Metal1 (`pin_layer`) and must cover at least one intersection of a horizontal and a vertical track, so that the router can reach it with a single via up to Metal2. The seven horizontal tracks clear of the rails are tracks 1 to 7 (`pin_track_first`, `pin_track_last`), which lie from y = 0.63 µm to 3.15 µm. For example, a pin drawn as a vertical Metal1 strip centred on x = 1.20 µm that reaches from y = 0.97 µm to 1.55 µm covers two intersections, at y = 1.05 µm and 1.47 µm. Each intersection must lie at least half a wire width (0.08 µm) inside the pin.

## Wells and implants

| Key | Value | Reason |
|---|---|---|
| `nwell_bottom` | 1.75 µm | the kit's NWell edge |
| `nwell_top` | 4.17 µm | 0.39 µm past the top edge, as the kit draws it |
| `nwell_overhang` | 0.24 µm | the NWell reaches this far past each side, as the kit draws it, so even a one-site fill has a well 0.96 µm wide (rule NW.a asks 0.62 µm) |
| `psd_bottom` | 1.76 µm | the kit's pSD edge, in gate cells |
| `psd_top` | 3.60 µm | the kit's pSD edge, in gate cells |

With the kit's NWell edges, the wells of two neighbouring rows merge across the shared VDD rail when one of them is flipped, and our cells abut the kit's cells without a well gap.

Note that Magic does not take pSD as drawn. It derives pSD when it writes GDS, 0.18 µm around p diffusion and 0.30 µm around a PMOS gate. Our gate cells keep every PMOS gate between y = 2.06 µm and 3.30 µm, so the derived pSD stays between the kit's edges of 1.76 µm and 3.60 µm. Its top edge is at 3.60 µm, and its bottom edge follows the p diffusion (in knv_th23_1 it steps between 1.88 µm and 2.36 µm).

Two more numbers keep the derived pSD clean where cells abut.

| Key | Value | Reason |
|---|---|---|
| `diffusion_inset` | 0.12 µm | every diffusion keeps this far from the cell's sides, so two neighbours' diffusions are 0.24 µm apart (rule Act.b asks 0.21 µm) and their pSD overlaps by 0.12 µm |
| `edge_pdiff_bottom` | 2.18 µm | the p diffusion at both sides of a gate cell reaches down to here, so neighbours' pSD meets at the same height (2.00 µm) |

A PMOS gate ends its pSD 0.12 µm higher and lower than the diffusion beside it does, which leaves a small step at each end of a cell's pSD. The outermost gate of a cell is at least 0.34 µm from the diffusion's end, so the steps of two neighbours stay at least 0.32 µm apart, which rule pSD.b (0.31 µm) allows. Without the deeper p diffusion at the sides, a cell whose outer PMOS starts at 2.53 µm next to one whose starts at 2.18 µm leaves a notch of 0.19 µm, which the abutment check reports.

## Taps

Our cells are tapless. knv_tap_1 (`tap_cell`) carries the NWell tie, an ntap under VDD, and the substrate tie, a ptap under VSS. It is two sites wide (`tap_cell_width`, 0.96 µm).

| Key | Value | Reason |
|---|---|---|
| `tap_max_distance` | 20 µm | rules LU.a and LU.b allow 20 µm from any active to a tie |
| `tap_spacing` | 55.68 µm | in-row spacing of OpenROAD's `tapcell` checkerboard, 116 sites, so that half of it is a whole number of sites too |

Taps are placed by OpenROAD's `tapcell` in a checkerboard, with alternate rows offset by half the in-row spacing. The substrate and the NWell stripes are shared by neighbouring rows, so an active can be served by a tie in its own row or in the row next to it. The worst point of a row is where its own row's tap and the neighbouring row's tap are equally far away. We count no height to a tie in the own row and a whole row height to one in the neighbouring row, both as Manhattan distance, which puts that point a quarter of the spacing plus half a row height from the own tap. At 55.68 µm that is 15.3 µm from the nearest tap's edge, inside the 20 µm that LU.a and LU.b allow. The bound is reached at a spacing of 74.36 µm. The spacing is 116 sites, because `tapcell` snaps taps to sites and the offset rows need half the spacing to be whole sites as well.

The spacing also leaves a gap of 54.72 µm between two taps in a row. That gap must hold the widest cell (`gap_cell`), knv_regtmr_1, which comes out 44 µm to 51 µm wide. The register carries its own tap at mid-width, so it is clean when it stands alone between two taps.

## Bit-slice pitch

Each bit column of the hand-tiled adder slice holds one register bit in its widest row, so the bit-slice pitch (`slice_pitch`) is the register's width rounded up to whole sites. It stays open, together with `gap_cell`, until the register is drawn.

## Nominal point for Verilog delays

| Key | Value | Reason |
|---|---|---|
| `nominal_slew_ns` | 0.0186 ns (18.6 ps) | the first input slew of the kit's Liberty grid |
| `nominal_load_pf` | 0.005 pF (5 fF) | the load that knv_th23_1 is sized for |

The specify delays of the Verilog model are read from the typical Liberty at this slew and load. Block timing does not depend on them, because the block is annotated with SDF from the Liberty and its routed parasitics.
