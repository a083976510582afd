# Cells

Every cell is a Magic layout in `cells/CELL.mag` on the template's site, with a SPICE schematic beside it in `cells/CELL.spice`. The schematic is written by hand and never taken from the layout, so LVS compares two independent descriptions. Gate cells are tapless. The rails, the NWell, the two pSD bands and the track grid are those of `doc/template.md`, which are the kit's. The abutment check places every cell beside five kit cells in every flip.

## knv_th23_1

TH23 asserts Y once two of A, B and C are asserted and keeps it asserted until all three are de-asserted. It is the static gate with an internal node Z and an output inverter, 20 transistors in 13 sites (6.24 µm).

| Network | Transistors | Type | W (µm) | Conducts when |
|---|---|---|---|---|
| set | XS_A, XS_B1, XS_C1, XS_B2, XS_C2 | sg13_lv_nmos | 0.72 | two inputs are asserted (A·(B+C) + B·C) |
| hold1 | XH1_Y in series with XH1_A, XH1_B, XH1_C in parallel | sg13_lv_nmos | 0.40 | Y is high and any input is asserted |
| reset | XR_A, XR_B, XR_C in series, XR_A at VDD | sg13_lv_pmos | 1.19, 1.19, 0.77 | every input is de-asserted |
| hold0 | XH0_Y in series with XH0_A·(XH0_B1 ‖ XH0_C1) ‖ XH0_B2·XH0_C2 | sg13_lv_pmos | 1.19 for XH0_Y, 0.77 for the rest | Y is low and fewer than two inputs are asserted |
| inverter | XI_N, XI_P | NMOS and PMOS | 0.90, 1.12 | Y = !Z |

Every length is 0.13 µm. Exactly one network drives Z in every reachable state, so the gate keeps its state for any time.

Both networks of each type share one diffusion strip with no break, in the column order B C A B C C B A Y, followed by the inverter on a diffusion of its own. The NMOS strip reads n1 VSS n1 Z n2 VSS n3 VSS n3 Z and the PMOS strip p4 Z p4 p3 p5 Z p2 p1 VDD p3, so each column's poly gates one NMOS and one PMOS. The hold1 devices take the lower 0.40 µm of the NMOS strip, so n3 is contacted at the level of VSS and reaches its strap above the strip with a Metal1 stub at each contact.

| Net | Layer |
|---|---|
| A, B, C | a Metal1 row each in the channel between the strips (y = 1.47, 1.89 and 2.31 µm), with a tab that takes the pin onto a track intersection |
| Y | the inverter's drains joined on Metal1, with a row at y = 1.47 µm back to the XH1_Y and XH0_Y gates |
| n1, n3, p3, p4 | Metal1 straps over or beside their strips |
| Z | Metal2, labelled `Z` in the top cell, so a bench reaches it as `xdut.Z` in the extracted netlist |

Each pin covers one intersection of the kit's grid with at least 0.10 µm to spare.

| Pin | Intersection (x, y in µm) | Shape that holds it |
|---|---|---|
| A | 2.40, 1.26 | tab below the A row, x = 2.30 to 2.50 µm |
| B | 0.96, 1.68 | tab below the B row, x = 0.86 to 1.06 µm |
| C | 4.32, 2.10 | the C row lengthened to x = 4.42 µm and a tab below its end |
| Y | 5.76, 2.52 | the Y strip widened to x = 5.66 µm between y = 2.42 and 2.62 µm |

Z joins contacts in both strips across the straps and the three input rows, so it runs on Metal2, the only Metal2 in the cell. The LEF shows it as an obstruction. It crosses the channel only at x = 1.70 to 1.90 µm and 5.37 to 5.57 µm, clear of the four pin intersections.

### Speed and hold margin

The sizing bench `bench/th23_sizing.sp` measures every arc of the extracted cell with a 20 ps ramp and 5 fF, and Z in each of the six hold states while 5 µA are pushed against its held level for 5 ns. `make th23-sizing` runs it on the netlist of `signoff extract` at the three corners. The targets are the smallest kit composition with the same function (2 × sg13g2_nor2_1 + sg13g2_a22oi_1 + sg13g2_o21ai_1, 173 ps rise and 157 ps fall), our own 132 ps rise before resizing, and Z within 5% of its rail at every corner. The figures below come from that run on commit 29ac156.

| Corner | Worst rise (ps) | Worst fall (ps) | Z from its rail, worst state |
|---|---|---|---|
| typ_1p20V_25C | 131.0 (B after A) | 215.2 (B last) | 2.79% (hold0, A asserted) |
| slow_1p08V_125C | 210.3 | 336.8 | 4.63% |
| fast_1p32V_m40C | 90.4 | 139.4 | 1.67% |

The rise and the hold margin meet their targets, and the fall misses 157 ps by 58 ps. Before resizing the fall was 242.6 ps. In the schematic sweep below, the narrower hold1 devices, which load Z less, took about 20 ps, and the wider inverter NMOS, which pulls Y down sooner, about 9 ps.

The fall is slow because Z rises through three PMOS in series, and in this column order XR_C, the device next to Z, is 0.77 µm wide, since the poly contact of C sits under it. Neither the reset stack's order nor a second finger fits the 13-site strip. We ran a sweep of schematics with estimated junction and wiring capacitance through the same deck, outside the repository (its generator is not committed). Its capacitance was set a little above the value at which the 13-site schematic gave 130 ps and 240 ps against the extracted 132 ps and 243 ps. It put the following sizes at 124 ps rise and 136 ps fall, with Z at 4.50% in hold0 and 3.93% in hold1 at the slow corner.

| Network | W (µm) |
|---|---|
| set | 0.85 |
| hold1 | 0.30 |
| reset, from VDD | XR_A 2 × 1.24, XR_C 2 × 1.24, XR_B 1.24 (B next to Z) |
| hold0 | 1.19 for XH0_Y, 0.80 for the rest |
| inverter | 1.00 NMOS, 0.90 PMOS |

Those sizes need twelve poly columns and about 15 sites. With only XR_A in two fingers (about 14 sites) the same sweep gave 154 to 159 ps, too close to the target. That layout is not drawn yet, so the fall stays on the pending list.

### Models

The Liberty of each corner in `lib/`, the Verilog model in `verilog/knevra.v` and the datasheet `doc/datasheets/knv_th23_1.md` are written from the reference model `model/ncl.tcl` and our characterisation of the extracted cell. The hold bench `bench/hold.sp` tries the six hold states at every corner, and `doc/results.md` gives its figures and the characterisation times.

## knv_th22_1

TH22 is the C-element: Y is asserted once A and B are both asserted and de-asserted once both are de-asserted. It is drawn as TH23 is, with an internal node Z, four networks on it and an output inverter, 12 transistors in 9 sites (4.32 µm).

| Network | Transistors | Type | W (µm) | Conducts when |
|---|---|---|---|---|
| set | XS_A, XS_B in series | sg13_lv_nmos | 0.72 | A and B are asserted |
| hold1 | XH1_Y in series with XH1_A ‖ XH1_B | sg13_lv_nmos | 0.40 | Y is high and either input is asserted |
| reset | XR_A, XR_B in series, XR_A at VDD | sg13_lv_pmos | 1.19 | A and B are de-asserted |
| hold0 | XH0_Y in series with XH0_A ‖ XH0_B | sg13_lv_pmos | 0.77 | Y is low and either input is de-asserted |
| inverter | XI_N, XI_P | NMOS and PMOS | 0.90, 1.12 | Y = !Z |

The columns read B A Y A B, then the inverter. With the inverter, the PMOS network has four nodes of odd degree (VDD, Z, p2 and Y), so its strip needs one break, and the NMOS strip breaks in the same gap. Six gates and that break need 3.91 µm of diffusion with the insets, more than eight sites hold. Z runs on Metal1 along the PMOS strip and reaches the NMOS contact and the inverter gate through Metal2, where it is labelled. The Metal2 strap climbs between x = 1.55 µm and 1.75 µm, so it keeps 0.59 µm from the track over pin A. In the first layout it climbed at 1.19 µm, 0.23 µm from that track, and OpenROAD found no access point for A.

The tables of this note give, for each pin, the intersections whose Metal2 track the cell leaves free as the template asks.

| Pin | Intersection (x, y in µm) |
|---|---|
| A | 0.96, 2.10 |
| B | 0.48, 1.68 and 2.10 |
| Y | 2.40 and 2.88, 2.10 |

## knv_th22n_1

TH22N is TH22 with an active-high reset to NULL. It is planned as the rail gate of knv_regtmr_1, where RST must clear the register whatever its inputs hold. The four networks on Z are those of TH22, and the output stage is a NOR of Z and RST in place of the inverter, 14 transistors in 9 sites (4.32 µm).

| Stage | Transistors | Type | W (µm) | Role |
|---|---|---|---|---|
| set, hold1, reset, hold0 | as in knv_th22_1 | | | |
| output NOR, pull-down | XI_N (Z) ‖ XI_NR (RST) | sg13_lv_nmos | 0.90, 0.50 | Y = !(Z + RST) |
| output NOR, pull-up | XI_PR (RST) at VDD in series with XI_P (Z) | sg13_lv_pmos | 1.19 | |

RST pulls Y low through XI_NR within one gate delay. With Y low, hold1 is off and hold0 is on, so Z follows the inputs as in a TH22 that holds Y low (Z is low only while A and B are both asserted), and exactly one network still drives Z in every reachable state. When RST falls, Y takes the value that TH22 gives from Y low, which is A·B, so the release needs no NULL on the inputs.

One order matters, and the datasheet gives it as a condition of use. If B was asserted during the reset and falls at about the time RST is released while A stays asserted, Y ends high when RST falls first (hysteresis then keeps it) and low when B falls first. The window in which the outcome is open grows with the load on Y, because Y drives the hold devices. A recovery or removal table has no load index, so the Liberty carries no constraint for it. The environment of knv_regtmr_1 must hold D0 and D1, the data inputs of its copies, NULL while RST is high, so that the case cannot arise there.

The columns read RST and Z (the NOR), then B A Y A B. The NMOS strip runs without a break and the PMOS strip breaks once, between the NOR and the TH22 part. The poly of the Z column steps sideways by 0.15 µm between the two strips, which closes the PMOS strip to exactly nine sites. A and B run as nested Metal1 strips, and Z and the feedback from Y to the hold gates run on Metal2.

| Pin | Intersection (x, y in µm) |
|---|---|
| A | 2.40, 2.10 |
| B | 2.40, 1.26 |
| RST | 0.48, 1.68 |
| Y | 0.96, 2.94 and 2.88, 2.10, on Y's own Metal2 |

knv_regtmr_1 places six copies as subcells and reaches these pins with Via1 and Via2 stacks from its Metal3.

## knv_th34w2_1

TH34W2 is the adder's sum gate, a 3-of-4 threshold gate in which A counts twice. Y is asserted on A·(B + C + D) + B·C·D and de-asserted once every input is de-asserted. The cell has 26 transistors, three of them with two fingers, in 19 sites (9.12 µm, 34.47 µm²), 0.79 of the 43.51 µm² of the smallest kit composition (sg13g2_a22oi_1 of sg13g2_nor3_1, sg13g2_nand2_1, sg13g2_nor2_1 and sg13g2_nand3_1, 177 ps rise and 217 ps fall at the typical corner with 5 fF, as the Knevra architecture gives them under Threshold gates). No sizing bench measures this cell yet, so its delays below are read from the typical Liberty at 18.6 ps and 5 fF.

| Network | Transistors | Type | W (µm) | Conducts when |
|---|---|---|---|---|
| set | XS_A in series with XS_B1 ‖ XS_C1 ‖ XS_D1, beside XS_B2, XS_C2, XS_D2 in series | sg13_lv_nmos | 0.72 | A·(B + C + D) + B·C·D |
| hold1 | XH1_Y in series with XH1_A ‖ XH1_B ‖ XH1_C ‖ XH1_D | sg13_lv_nmos | 0.40 | Y is high and any input is asserted |
| reset | XR_A, XR_B, XR_C, XR_D in series, XR_A at VDD | sg13_lv_pmos | 2 × 1.19 for XR_A, XR_B and XR_C, 1.19 for XR_D | every input is de-asserted |
| hold0 | XH0_Y in series with XH0_A·(XH0_B2 ‖ XH0_C2 ‖ XH0_D2) ‖ XH0_B1·XH0_C1·XH0_D1 | sg13_lv_pmos | 1.19 for XH0_Y and the B1-C1-D1 branch, 0.77 for the rest | Y is low and the weighted count is below 3, !A·(!B + !C + !D) + !B·!C·!D |
| inverter | XI_N, XI_P | NMOS and PMOS | 0.90, 1.12 | Y = !Z |

The first layout, 16 sites wide, had every reset device at 1.19 µm and the hold0 network in the form (!A + !B·!C·!D)·(!B + !C + !D). It fell in 284.7 ps at 18.6 ps and 5 fF in the typical Liberty, because Z rises through four PMOS in series, and with A alone asserted and Y low it held Z through five PMOS in series, which moved 76.4 mV (7.1% of VDD) under the hold bench's 5 µA at the slow corner. The three reset devices nearest VDD now have two fingers each. In hold0 the term !B·!C·!D stands on its own branch as wide as XH0_Y, so with A alone asserted Z is held through four devices. The cell grew by three sites, and the results are in the table below (typical Liberty at 18.6 ps and 5 fF, hold bench at the slow corner).

| Figure | First layout | This layout | Target |
|---|---|---|---|
| Y falling, worst input (B) | 284.7 ps | 222.4 ps | 217 ps |
| Y rising, worst input (B) | 163.3 ps | 188.9 ps | 177 ps |
| Z with A alone asserted and Y low, 5 µA | 7.1% of VDD | 4.6% of VDD | 5% |

The hold margin is met, and the two edges miss by 5 ps and 12 ps. The rise is slower than in the first layout, and Z now carries more and wider drains. Both misses stay in `signoff/pending`.

Every PMOS finger is nearly as tall as the band that PMOS gates may use (1.19 µm of 1.24 µm), so the 15 PMOS fingers and the inverter need 16 columns in one strip. The PMOS network has four nodes of odd degree (p3, Z, p4 and Y), so that strip breaks once, and with every gap at its minimum it needs at least 8.81 µm, more than 18 sites. The columns read as follows, from the left.

| Column | Gate | PMOS | NMOS |
|---|---|---|---|
| 0 | C | XR_C | XS_C1 |
| 1, 2 | B | XR_B (two fingers) | XH1_B |
| 3 | C | XR_C | XH1_C |
| 4 | D | XR_D | XH1_D |
| 5 | B | XH0_B2 | XS_B1 |
| 6 | D | XH0_D2 | XS_D1 |
| 7 | D | XH0_D1 | XS_D2 |
| 8 | C | XH0_C1 | XS_C2 |
| 9 | B | XH0_B1 | XS_B2 |
| 10 | A | XH0_A | XS_A |
| 11 | C | XH0_C2 | |
| 12 | Y | XH0_Y | XH1_Y |
| 13, 14 | A | XR_A (two fingers) | XH1_A |
| 15 | Z | XI_P | XI_N |

XR_C's two fingers stand in columns 0 and 3. The NMOS diffusion breaks at columns 2, 11 and 14, and the PMOS diffusion between columns 11 and 12.

| Pin | Intersection (x, y in µm) |
|---|---|
| A | 7.20, 1.68 |
| B | 1.92, 1.68 |
| C | 0.48, 1.68 |
| D | 2.88, 1.68 |
| Y | 7.68, 1.26 |

Z is labelled on Metal2. The internal nodes run on Metal2 across most of the cell at y = 1.0 µm to 1.2 µm and 1.68 µm to 2.41 µm, so the first layout's pins at y = 2.10 µm and 1.26 µm had Metal2 within 0.355 µm of every intersection they covered. Each pin now has a Metal1 stub, 0.21 µm wide, over an intersection on track 4 (y = 1.68 µm) that the Metal2 leaves free. D also covers 2.40, 1.68 on a stub only 0.16 µm wide, on which OpenROAD could place no Via1 pad, so the stub at 2.88 µm was added.

The Liberty, Verilog model and datasheet of the three cells are written as those of knv_th23_1, and the hold bench tries every hold state of each (4 for TH22 and TH22N with RST low, 14 for TH34W2).

## knv_maj3_1

The majority voter of knv_regtmr_1. It asserts Y once two of A, B and C are asserted and de-asserts it once two are de-asserted, so it holds no state. It is the static mirror gate `Z = !(AB + AC + BC)` with an output inverter, 12 transistors in 8 sites (3.84 µm).

| Network | Transistors | Type | W (µm) | Conducts when |
|---|---|---|---|---|
| set | XS_A, XS_B1, XS_C1, XS_B2, XS_C2 | sg13_lv_nmos | 0.72 | two inputs are asserted (A·(B+C) + B·C) |
| reset | XR_A, XR_B1, XR_C1, XR_B2, XR_C2 | sg13_lv_pmos | 1.19 | two inputs are de-asserted (!A·(!B+!C) + !B·!C) |
| inverter | XI_N, XI_P | NMOS and PMOS | 0.90, 1.19 | Y = !Z |

Every length is 0.13 µm. The networks are named as in knv_th23_1, but there are no hold networks. A voter is no threshold gate, and releasing on two de-asserted copies is its purpose, so the hysteresis invariant does not apply to it and the invariant checker's description of the cell says so. An upset of the voter itself lasts only as long as the strike.

The cell has no Metal2 at all. Z is labelled on Metal1.

| Pin | Intersection (x, y in µm) |
|---|---|
| A | 1.44, 1.68 |
| B | 0.48, 1.68 |
| C | 1.92, 2.10 (also 1.44, 2.10 and 2.40, 2.10) |
| Y | 3.36, 0.84 to 2.94 (every pin track) |

## knv_regtmr_1

The triple-redundant dual-rail register bit. Each rail is held by three knv_th22n_1 copies (Q0a, Q0b and Q0c take D0 and KI, Q1a, Q1b and Q1c take D1 and KI, all six take RST), a knv_maj3_1 voter joins each rail's copies into Q0 and Q1, and KO = !(Q0 + Q1) is drawn in the top cell. The bit is 114 transistors in 78 sites (37.44 µm, 141.52 µm²).

| Port | Direction | Meaning |
|---|---|---|
| D0, D1 | input | data rails from the stage before, never both high |
| KI | input | request from the stage after, high for DATA |
| RST | input | reset to NULL, active high |
| Q0, Q1 | output | voted data rails |
| KO | output | completion, high while Q is NULL |

A copy that is wrong for a whole DATA/NULL cycle is outvoted by the other two, and it is scrubbed when its inputs pass the opposite wavefront. The forced-copy bench `bench/tmr.sp` holds each copy wrong in each of the three ways for each DATA value. Input A of each voter takes copy a, B copy b and C copy c. The environment must hold D0 and D1 NULL while RST is high, as the datasheet of knv_th22n_1 requires of its data inputs.

KO is not taken from Q0 and Q1. Each voter's inner node Z is !Q, so KO = Z0·Z1, a NAND of the two Z nodes followed by an inverter. A gate on Q0 and Q1 would switch only once their loaded edges crossed its threshold, while a Liberty arc is indexed by the load on its own output alone, so KO's tables would hold only for the light Q loads of characterisation. Taken from Z, KO's delay depends on its own load, and a load on Q0 or Q1 reaches Z only through the gate-drain capacitance of the voter's inverter. The schematic writes the two voters out device by device (`XV0_*`, `XV1_*`), because the completion gate reads their Z nodes, while the layout places them as knv_maj3_1 subcells.

| Part | Devices | Type | W (µm) |
|---|---|---|---|
| NAND of Z0 and Z1, pull-down | XK_N0 (Z0) in series with XK_N1 (Z1) | sg13_lv_nmos | 0.74 |
| NAND, pull-up | XK_P0 (Z0) ‖ XK_P1 (Z1) | sg13_lv_pmos | 0.74 |
| output inverter | XK_IN, XK_IP | sg13_lv_nmos, sg13_lv_pmos | 0.74, 1.12 |

The subcells stand in one row, in the order Q0a, Q0b, a tap, Q0c, the rail-0 voter, the completion gate, then the mirror image of the left half. The taps' centres are at 9.12 µm and 28.32 µm, so every active is at most 9.12 µm from the register's own ties and the bit needs no tap of the block. The completion gate's columns read Z0, Z1 and the inverter. Z0 reaches its gate on poly under the rail-0 voter's output, and Z1 on Metal3 over the inverter. Q0 and Q1 are the voters' own output strips, at x = 17.28 µm and 20.16 µm, and KO is the inverter's drain strip at x = 19.68 µm.

The wiring runs on Metal3 along the horizontal tracks, with Via1 and Via2 stacks on the subcells' pin intersections and short Metal2 pads only under the stacks.

| Net | Metal3 track (y in µm) |
|---|---|
| KI | 1.26, the whole width |
| RST | 1.68, the whole width |
| D0, D1 | 2.10, one on each half |
| Z1 to the completion gate | 2.10, in the middle |
| Q0a, Q1a | 2.94 |
| Q0b, Q1b | 2.52 |
| Q0c, Q1c | 3.36 |

The six copy outputs are labelled on their Metal3 in the top cell, so that a bench reaches them as `xdut.Q0a` in the extracted netlist also under a layout fault. The LEF writes the pins' Metal3 as OBS (see `doc/template.md`, Pins), so the router reaches each pin on Metal1 with a Via1, as on the gates.

## knv_tap_1

Two sites wide. An N+ diffusion under VDD ties the NWell, and a P+ diffusion under VSS ties the substrate, each with two contacts. Both diffusions run the full width of the cell, so neighbouring taps merge into one.

## knv_fill_1, knv_fill_2, knv_fill_4

Rails, NWell and the two pSD bands only, one, two and four sites wide. The NWell reaches 0.24 µm past each side as in every cell, so a single fill site never leaves a well narrower than rule NW.a allows.

## Mixed blocks

A read-out chip places our cells and sg13g2_stdcell cells in one block. Both libraries share the row height, the rails, the well and implant edges and the kit's track grid, so OpenROAD routes the block on the grid that `make_tracks` takes from the kit's technology LEF, and our pins lie on its intersections as the kit's do. The sites differ on purpose. Every kit cell carries its own ties, but ours are tapless, so a row of `KnevraSite` still needs knv_tap_1 where the template places it (at both row ends and at the in-row spacing, offset by half in alternate rows), even when kit cells stand in the same row. The site does not keep our cells out of the kit's rows. OpenROAD 26Q2 lays a row of `KnevraSite` over every row of `CoreSite` when the netlist holds one of our cells, so the taps that the block script places are what keeps every active within 20 µm of a tie.
