# Cells

Every cell is a Magic layout in `cells/CELL.mag` on the template's site, with a SPICE schematic beside it in `cells/CELL.spice`. The schematic is written by hand and never taken from the layout, so LVS compares two independent descriptions. Gate cells are tapless. The rails, the NWell and the rules that keep derived pSD clean at a cell's sides are those of `doc/template.md`.

## knv_th23_1

TH23 asserts Y once two of A, B and C are asserted and keeps it asserted until all three are de-asserted. It is the static gate with an internal node Z and an output inverter, 20 transistors in 13 sites (6.24 µm).

| Network | Transistors | Type | W (µm) | Conducts when |
|---|---|---|---|---|
| set | XS_A, XS_B1, XS_C1, XS_B2, XS_C2 | sg13_lv_nmos | 0.72 | two inputs are asserted (A·(B+C) + B·C) |
| hold1 | XH1_Y in series with XH1_A, XH1_B, XH1_C in parallel | sg13_lv_nmos | 0.72 | Y is high and any input is asserted |
| reset | XR_A, XR_B, XR_C in series | sg13_lv_pmos | 1.19, 1.19, 0.77 | every input is de-asserted |
| hold0 | XH0_Y in series with XH0_A·(XH0_B1 ‖ XH0_C1) ‖ XH0_B2·XH0_C2 | sg13_lv_pmos | 1.19 for XH0_Y, 0.77 for the rest | Y is low and fewer than two inputs are asserted |
| inverter | XI_N, XI_P | NMOS and PMOS | 0.74, 1.12 | Y = !Z |

Every length is 0.13 µm. Exactly one network drives Z in every reachable state, so the gate keeps its state for any time. The reset stack is the slow path of the gate, so XR_A and XR_B are widened wherever the contacts of C leave room.

Both networks of each type share one diffusion strip with no break, in the column order B C A B C C B A Y, followed by the inverter on a diffusion of its own. The NMOS strip reads n1 VSS n1 Z n2 VSS n3 VSS n3 Z and the PMOS strip p4 Z p4 p3 p5 Z p2 p1 VDD p3, so each column's poly gates one NMOS and one PMOS.

| Net | Layer |
|---|---|
| A, B, C | a Metal1 row each in the channel between the strips (y = 1.47, 1.89 and 2.31 µm), which is also the pin |
| Y | the inverter's drains joined on Metal1, with a row at y = 1.47 µm back to the XH1_Y and XH0_Y gates |
| n1, n3, p3, p4 | Metal1 straps over their strips |
| Z | Metal2, labelled `Z` in the top cell, so a bench reaches it as `xdut.Z` in the extracted netlist |

Z joins contacts in both strips across the straps and the three input rows, so it runs on Metal2, the only Metal2 in the cell. The LEF shows it as an obstruction. It crosses the pin rows only at x = 1.70 to 1.90 µm and 5.37 to 5.57 µm, so every pin row keeps track intersections away from it.

## knv_tap_1

Two sites wide. An N+ diffusion under VDD ties the NWell, and a P+ diffusion under VSS ties the substrate, each with two contacts. Both diffusions run the full width of the cell, so neighbouring taps merge into one.

## knv_fill_1, knv_fill_2, knv_fill_4

Rails and NWell only, one, two and four sites wide. The NWell reaches 0.24 µm past each side as in every cell, so a single fill site never leaves a well narrower than rule NW.a allows.
