# Layout template

Our cells stand in rows of the same height as the kit's standard cells and use the kit's rails, tracks and well edges, so a row of Knevra cells can sit next to a row of sg13g2_stdcell gates and share its rails. Every number that the layout, the LEF writer and the block scripts need is kept in `template.tcl`, which each script sources. This note gives the reason for each of them. The keys below are the entries of the `template` array.

## Rows and sites

| Key | Value | Reason |
|---|---|---|
| `row_height` | 3.78 µm | nine pitches of the horizontal tracks (0.42 µm), the kit's own height |
| `site_name` | `KnevraSite` | a site of our own names the rows that our block scripts build |
| `site_width` | 0.48 µm | one pitch of the vertical tracks, as in the kit's site |
| `site_symmetry` | Y | as in the kit's site, so a cell can be mirrored left to right |

`KnevraSite` has the size of the kit's `CoreSite`. The site does not keep our tapless cells out of rows without taps. In OpenROAD 26Q2, `initialize_floorplan -site CoreSite` on a netlist that holds any Knevra cell lays a row of KnevraSite over every row of CoreSite, so the placer can put our cells in any row of the core (the suite's `usage-openroad-rows` runs this). What keeps every active within reach of a tie is the taps that the block script places at the positions given under Taps below.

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
| `htrack_offset`, `htrack_pitch` | y = 0.42 k µm | Metal1, Metal3 and Metal5 (`htrack_layers`) |
| `vtrack_offset`, `vtrack_pitch` | x = 0.48 k µm | Metal2 and Metal4 (`vtrack_layers`) |

This is the kit's grid. Its technology LEF gives every routing layer OFFSET 0, OpenROAD's `make_tracks` takes that grid by default, and the kit's own pins cover its intersections. A block that mixes our cells with the kit's is routed on it, so our pins must lie on it too. The suite reads the kit's technology LEF and compares direction, PITCH and OFFSET of Metal1 to Metal5 with these keys.

A row holds ten horizontal tracks, tracks 0 to 9 from y = 0 to 3.78 µm. Tracks 0 and 9 lie on the row edges, under the rails, and track 9 of one row is track 0 of the next. Vertical tracks lie on the site edges, so x = 0 and x = the cell width are tracks on the cell's sides, shared with the neighbours.

## Pins

| Key | Value | Reason |
|---|---|---|
| `pin_layer` | Metal1 | the router reaches a pin with one Via1 up to Metal2 |
| `pin_track_first`, `pin_track_last` | 2 and 7 | the tracks whose Via1 pad clears both rails, y = 0.84 µm to 2.94 µm |

Every pin must cover at least one intersection of a pin track with a vertical track inside the cell. The router drops a Via1 there. The kit's Via1_XX and Via1_XY have a Metal1 pad 0.29 µm long along the track and 0.21 µm high, which is the 0.19 µm cut of rule V1.a with the 0.01 µm enclosure of rule V1.c above and below. On track 1 (y = 0.42 µm) that pad would end 0.095 µm from the VSS rail, whose edge is at 0.22 µm, and on track 8 (y = 3.36 µm) as close to VDD. Metal1 spacing (rule M1.b) asks 0.18 µm, so neither can carry a pin. On tracks 2 and 7 the pad keeps 0.515 µm. The template check also requires the opposite, that every track whose pad clears the rails is a pin track, so no usable track is left out.

The router lands its Via1 on the intersection and leaves on the Metal2 track above it, so the cell's own Metal2 must leave that spot free. At one intersection of every pin, no Metal2 of the cell other than the pin's own may come within 0.355 µm in x or y. That is half the 0.29 µm length of the Via1 Metal2 pad, in either orientation, plus the 0.21 µm Metal2 spacing of rule M2.b. Internal straps on Metal2 therefore run between the tracks over the pins or away from them, and a strap that has to cross a pin's column crosses it at least 0.355 µm above or below the intersection that the pin offers. knv_th22_1 and knv_th34w2_1 broke this in their first layouts, and OpenROAD's router found no access point for pin A of one and pin D of the other in any orientation.

The intersection must lie at least half a wire width (0.08 µm) inside the pin on every side, where the pin's Metal1 shapes may cover that square together. Intersections on the cell's sides (x = 0 and x = the cell width) do not count, because a via there would land on the neighbour's side as well. For example, a pin drawn as a vertical Metal1 strip 0.20 µm wide, centred on x = 0.96 µm, that reaches from y = 1.18 µm to 1.76 µm covers two intersections, at y = 1.26 µm and 1.68 µm. A strip from y = 1.19 µm to 1.60 µm holds only the intersection at 1.26 µm, by 0.07 µm, and fails.

Magic writes every shape of a pin's net as the pin, down through the subcells. knv_regtmr_1 carries KI, RST and its data rails across its whole width on Metal3, and with those runs as pin shapes OpenROAD's pin access took 10 min 29 s of CPU on that cell alone, against 22 s with them as OBS, all pins reached both times. So the LEF keeps each pin's Metal1 and Metal2 and writes its Metal3 and above as OBS, and the router reaches every pin on Metal1 as on the gates. The LEF check reports any pin shape above Metal2.

These two rules are what the LEF check reads. The router asks for a little more, because the Via1 Metal1 pad (0.29 by 0.21 µm) must fit the pin's Metal1 without leaving a notch or a step. Pin D of the first knv_th34w2_1 met both rules on a stub 0.16 µm wide and still had no access point. So the suite also runs OpenROAD's pin access on every row cell alone in R0, MY, MX and R180, with Metal2 to Metal5 as routing layers, and that run is the one that decides (`pin-access-committed`).

## Wells and implants

| Key | Value | Reason |
|---|---|---|
| `nwell_bottom` | 1.75 µm | the kit's NWell edge |
| `nwell_top` | 4.17 µm | 0.39 µm past the top edge, as the kit draws it |
| `nwell_overhang` | 0.24 µm | the NWell reaches this far past each side, as the kit draws it, so even a one-site fill has a well 0.96 µm wide (rule NW.a asks 0.62 µm) |
| `psd_bands` | y = 1.76 µm to 3.60 µm, and −0.18 µm to 0.18 µm | the kit's two pSD bands, over the PMOS and under VSS |
| `psd_overhang` | 0.07 µm | each band reaches this far past each side, as the kit draws it |
| `diffusion_inset` | 0.12 µm | every diffusion keeps this far from the cell's sides, so two neighbours' diffusions are 0.24 µm apart (rule Act.b asks 0.21 µm) |

With the kit's NWell edges, the wells of two neighbouring rows merge across the shared VDD rail when one of them is flipped, and our cells abut the kit's cells without a well gap.

Magic does not take pSD as drawn. When it writes GDS it derives pSD around p diffusion, which in our first cells did not meet the kit's pSD at a shared side (knv_th23_1's started at 1.81 µm against the kit's 1.76 µm). Every gate, tap and fill cell therefore carries the kit's two bands as a `MASKHINTS_PSD` property in its `.mag`, and Magic writes them as they are. Because both bands reach 0.07 µm past each side, neighbours' bands overlap and merge into one band along the row, with our cells and with the kit's. In a flipped row the strip under VSS mirrors onto itself, and the upper band ends 0.36 µm from its mirror across VDD, which rule pSD.b (0.31 µm) allows. The template check tests both.

The derived pSD is still written on top of the bands, 0.18 µm around p diffusion and 0.30 µm around a PMOS gate. It must stay inside the upper band, or it sticks out of it and leaves a step. So p diffusion keeps between y = 1.94 µm and 3.42 µm and every PMOS gate between 2.06 µm and 3.30 µm. At the cell's sides the diffusion inset and the band's overhang add up to 0.19 µm, so pSD derived around p diffusion at the inset stays inside the band there too.

## Taps

Our cells are tapless. knv_tap_1 (`tap_cell`) carries the NWell tie, an ntap under VDD, and the substrate tie, a ptap under VSS, both across its full width. It is two sites wide (`tap_cell_width`, 0.96 µm).

| Key | Value | Reason |
|---|---|---|
| `tap_method` | `place` | the block script places the taps itself, at the positions below |
| `tap_spacing` | 55.68 µm | in-row spacing of the checkerboard, 116 sites, so that half of it is a whole number of sites too |
| `tap_max_distance` | 20 µm | rules LU.a and LU.b allow 20 µm from any active to a tie |

The taps form a checkerboard, with alternate rows offset by half the in-row spacing and a tap at both ends of every row. In a core W wide, with rows counted from 0 at the bottom, the taps of a row stand at

- x = 0 and x = W − 0.96 µm, the end taps,
- x = k × 55.68 µm in even rows and 27.84 + k × 55.68 µm in odd rows, for k = 0, 1, 2 and so on, wherever such a tap does not overlap an end tap (0.96 µm ≤ x ≤ W − 1.92 µm).

The proc `taps::positions` in `flow/taps.tcl` returns these positions. The block script `block/pnr.tcl` will source it to place the taps, and the checks below use the same proc, so they test exactly what the block contains. These taps, and not the site, are what guarantees the 20 µm of rules LU.a and LU.b in a block, because any row of the core can hold our cells. For a core of 235 sites (112.80 µm) the rows read as follows.

| Row | Taps at x (µm) | Gaps (µm) |
|---|---|---|
| even | 0, 55.68, 111.84 | 54.72, 55.20 |
| odd | 0, 27.84, 83.52, 111.84 | 26.88, 54.72, 27.36 |

OpenROAD's `tapcell` does not fit this pattern. In checkerboard mode its `-distance` is half the in-row spacing, so `-distance 55.68` left a 48 µm block without a tap, and `-distance 27.84` put a tap every 27.84 µm into the first and last rows, where no register then fits (a 113 µm core that should hold 15 registers held 12). Without end taps the core's left edge was about 31.6 µm from a tie.

For latch-up the checks follow the wells. Rows alternate orientation. Row 0 has VSS at its bottom and VDD at its top, row 1 is flipped, and so on. The NWell of row r is shared only with the row across its VDD rail (r XOR 1, its partner), so an ntap serves the PMOS of its own row and of the partner row and of no other (rule LU.a). The substrate is one region, so a ptap serves the NMOS of every row (rule LU.b). The checks count the nearest ones, in the own row, in the row across VSS and in the row across VDD, whose ptap lies at its far edge. Rows further away are left out, which is on the safe side. Each distance is Manhattan, to the nearest edge of the tie, with the height given below.

| Rule | Tie | Own row | Row across VSS | Row across VDD (partner) |
|---|---|---|---|---|
| LU.a | ntap under VDD | 0 | not counted | 3.78 µm |
| LU.b | ptap under VSS | 0 | 3.78 µm | 7.56 µm |

Along a row the distance to the nearest tie is the lower envelope of V-shaped functions, so between two tie edges it is the least of a rising line, a falling line and a constant, and its peak there is found directly without sampling. In the middle of a row the worst point lies between an own tap and one of the partner row, which is offset by half a spacing. Under LU.a that point is a quarter of the spacing plus half a row height less half a tap from both. Under LU.b the bottom and the top row have no row across VSS and see the partner's ptap two row heights away, so there it is a quarter of the spacing plus a row height less half a tap. The inner rows of a core see a ptap across VSS at one row height and come out as under LU.a. Next to a row end the last interior tap can stand up to half a spacing less one site from the end tap, because the next one would have overlapped it, and the worst point there is 0.24 µm farther from a tie.

The template check (`tap_distance_problems`) sweeps every core width from two taps to three spacings and the end taps (4 to 352 sites), with two rows and with four, and reports the worst of each rule on its own. At 55.68 µm `taps::worst_distance` finds the following.

| Rule | Worst mid-row | Worst next to a row end | Spacing at which a 314-site core reaches 20 µm |
|---|---|---|---|
| LU.a | 15.33 µm | 15.57 µm | 74.36 µm |
| LU.b | 17.22 µm | 17.46 µm | 66.80 µm |

LU.b sets the limit. In whole sites, a spacing of 136 sites (65.28 µm) still passes, at 19.86 µm from a ptap, and 138 sites (66.24 µm) leaves a point 20.10 µm from one next to a row end.

The block's core must have an even number of rows, so that every NWell has its partner. In a core with an odd count the top row's NWell has only its own ntaps, and its worst point is at least half a spacing less half a tap from one (27.36 µm at 55.68 µm), past the 20 µm of LU.a. `taps::row_count_problems` reports an odd count, and `taps::distance_problems` reports it together with the distances of a given core. A core of a single row fails both rules in the same way.

The gap between two interior taps of a row is 54.72 µm. It must hold the widest cell (`gap_cell`), knv_regtmr_1, which is 37.44 µm (78 sites) wide. A row holds that cell floor(gap / width) times in each gap, summed over its gaps, and `taps::row_places` counts it. The register carries two knv_tap_1 subcells of its own, with their centres at 9.12 µm and 28.32 µm, the whole sites nearest a quarter and three quarters of its width. Its farthest point from its own ties is 9.12 µm away (x = 18.72 µm), so it is clean wherever it stands, also beside another register. `gap_cell_problems` reads the register's LEF and layout and checks the fit, the pitch below and that distance.

## Bit-slice pitch

Each bit column of the hand-tiled adder slice holds one register bit in its widest row, so the bit-slice pitch (`slice_pitch`) is the register's width rounded up to whole sites, 37.44 µm.

## Nominal point for Verilog delays

| Key | Value | Reason |
|---|---|---|
| `nominal_slew_ns` | 0.0186 ns (18.6 ps) | the first input slew of the kit's Liberty grid |
| `nominal_load_pf` | 0.005 pF (5 fF) | the load that knv_th23_1 is sized for |

The specify delays of the Verilog model are read from the typical Liberty at this slew and load. Block timing does not depend on them, because the block is annotated with SDF from the Liberty and its routed parasitics.
