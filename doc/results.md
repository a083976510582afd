# Results

knv_th23_1, knv_th22_1, knv_th22n_1 and knv_th34w2_1 are the gates with every view that a digital flow reads. Their tables come from our own ngspice runs on the netlist that `signoff extract` writes, and the figures below say which run made them. Unless a section names another run, the figures come from `.ci/run` on a clean clone of commit 8328889 on this machine's eight cores, in which the suite ended 596 passed, 0 failed and sign-off ended `SIGNOFF OPEN` with only listed items open.

## Characterisation

`flow/characterise.tcl` takes the arcs and side states from the reference model. Every side state of an arc is simulated at the four corner points of the kit's 7 × 7 grid, and the slowest one is swept over the other 45 points. Where the corner points disagree on the slowest, every side state is swept.

| Cell | Arcs | Side states, rising and falling | Arc transients with every side state swept | Transients per corner, with the static run |
|---|---|---|---|---|
| knv_th22_1 | 4 | 2 and 2 | 196 | 206 |
| knv_th23_1 | 6 | 6 and 3 | 441 | 323 |
| knv_th22n_1 | 6 | 3 and 5 | 392 | 408 |
| knv_th34w2_1 | 8 | 12 and 4 | 784 | 500, and 501 at the fast corner |

The static run of input capacitance and leakage takes 10, 17, 16 and 31 transients for the four cells in that order.

Two arcs swept more than one side state at every corner. RST rising, which clears Y of knv_th22n_1 from three states, takes 147 transients, because the slowest state is not the same at all four corner points. D completing B, C and D of knv_th34w2_1 takes 98, for two side states. Every other arc agreed at its corner points. At the fast corner, one leakage state of knv_th34w2_1 still moved by more than 1% at the end of the 100 µs rest and was run once more with a 1 ms rest, which gives the one extra transient.

| Cell | typ_1p20V_25C, runs / wall (s) | slow_1p08V_125C, runs / wall (s) | fast_1p32V_m40C, runs / wall (s) |
|---|---|---|---|
| knv_th22_1 | 30.1 / 10.2 | 25.4 / 10.4 | 32.1 / 11.5 |
| knv_th23_1 | 73.7 / 20.5 | 68.3 / 16.0 | 75.8 / 16.9 |
| knv_th22n_1 | 49.2 / 22.9 | 47.4 / 24.6 | 52.5 / 17.7 |
| knv_th34w2_1 | 160.7 / 42.2 | 154.7 / 39.3 | 160.7 / 41.4 |

The runs add up to 930.6 s, 15.5 CPU-minutes for the four gates at three corners. A transient takes 0.1 to 0.3 s, including the 100 µs rest before each edge, which runs with long time steps.

The slowest side state is chosen at the corner points only. For TH23 at 18.6 ps and 300 fF, the two side states of A rising differ by 2% (919.7 ps and 939.6 ps at the typical corner, in the run on commit 051661f), so an ordering that flips between corner points would be found there, but one that flips only inside the grid would not.

## Budgets

| Item | Budget | Measured | State |
|---|---|---|---|
| CI on a clean clone, eight cores | at most 45 minutes | 243 s (1 s of tool checks, 242 s of `make test`), in `.ci/run` on a clean clone of ebd0cdf with the pin access and usage tests | met |
| CI on a clean clone, two cores | at most 60 minutes | 679 s (1 s of tool checks, 678 s of `make test`), in a run of the same commit held to two cores with `taskset -c 6,7` | met |
| transients for each cell and corner | at most 1,600 | 501 at the most, for knv_th34w2_1 | met |
| phase 1 characterisation | about 40 CPU-minutes | 15.5 CPU-minutes for the four gates | knv_regtmr_1 and knv_maj3_1 are not characterised yet |
| cycle time, `ki` fanout, filter delay, slice bench | | not measured | their rows are in `signoff/pending` |

## Hold bench

`bench/hold.sp` is written by `flow/hold_bench.tcl` from the reference model. It brings each gate into each of its hold states by single-input changes from all inputs low, with RST of knv_th22n_1 held low, and pushes 5 µA against the held level of Z for 5 ns. No state flipped at any corner, and every state was reached (6 for TH23, 4 for TH22 and TH22N, 14 for TH34W2). The shifts below are the largest over the states of each kind, from the bench's run logs under `build/signoff/knevra/spec/hold/`.

| Corner | Cell | Z, hold0 (mV) | Z, hold1 (mV) | Y, worst (mV) |
|---|---|---|---|---|
| typ_1p20V_25C | knv_th23_1 | 33.3 | 18.9 | 1.3 |
| | knv_th22_1 | 24.9 | 18.9 | 1.5 |
| | knv_th22n_1 | 24.9 | 18.8 | 2.5 |
| | knv_th34w2_1 | 33.2 | 19.1 | 1.0 |
| slow_1p08V_125C | knv_th23_1 | 49.7 | 30.5 | 1.9 |
| | knv_th22_1 | 37.0 | 30.4 | 2.2 |
| | knv_th22n_1 | 37.0 | 30.3 | 3.7 |
| | knv_th34w2_1 | 49.6 | 30.8 | 1.5 |
| fast_1p32V_m40C | knv_th23_1 | 21.9 | 14.4 | 0.9 |
| | knv_th22_1 | 16.4 | 14.3 | 1.0 |
| | knv_th22n_1 | 16.4 | 14.3 | 1.8 |
| | knv_th34w2_1 | 21.9 | 14.5 | 0.7 |

Every gate keeps Z within 5% of its rail (54 mV at the slow corner). In the same run the fault `th23_hold_removed`, which removes XH1_Y from knv_th23_1, was caught by `spec:hold_th23`, and `th34w2_weight_swapped`, which exchanges A and B in the networks of knv_th34w2_1, was caught by the logic check. The design review expected an intact gate to move Z by up to 245 mV at the slow corner. The drawn cells move it by 50 mV at most.

## Falling edge after a rest

The delay of a falling edge depends on how long the cell has stayed in its state before the edge. With Y high and one input asserted, Z is held low and XH0_Y is off, so the inner nodes of the hold0 network (p3 and p4 in the extracted netlist) are joined to Z through conducting PMOS devices and sink towards it for microseconds. When the last input falls and Z rises, XH0_Y turns on and those nodes have to be charged again, which slows the edge. `make th23-settle` measures B falling in the state A=0 B=1 C=0 at the typical corner, with a 174 ps slew and 1 fF, after rests from 1 ns to 100 µs. The figures below come from that target on commit 9810c09.

| Rest | Delay (ps) | Transition, 20% to 80% (ps) | p3 at the edge (V) | p4 at the edge (V) |
|---|---|---|---|---|
| 1 ns | 228.6 | 62.3 | 0.49 | 0.46 |
| 5 ns | 230.5 | 64.3 | 0.41 | 0.39 |
| 20 ns | 231.8 | 65.6 | 0.35 | 0.33 |
| 100 ns | 233.0 | 66.8 | 0.30 | 0.28 |
| 1 µs | 234.6 | 68.2 | 0.25 | 0.23 |
| 10 µs | 235.3 | 69.2 | 0.20 | 0.17 |
| 100 µs | 235.5 | 69.4 | 0.22 | 0.20 |

A self-timed datapath can wait in any state for as long as its environment does, so the tables take the settled state, which is also the slower one. `signoff`'s arcs check measured 64.13 ps for this transition against the table's 69.41 ps, 8.2% apart with 5% allowed. That matches a rest of a few nanoseconds in the table above. How long its own run rests in the state is not known here. Its other 59 items for this cell, the delays among them, agreed within their tolerance. The item is listed in `signoff/pending` with a reason that starts with `tool:`, and the characteriser's own comparison with a hand-written deck, which starts from the settled state, stands in for it.

knv_th34w2_1 shows the same effect. `make th34w2-settle` measures two falling edges at the slow corner after the same rests, on commit 8328889: D falling from A=0 B=0 C=0 D=1 with a 174 ps slew and 23.4 fF, and A falling from A=1 B=0 C=0 D=0 with a 640.8 ps slew and 39 fF.

| Rest | D: delay (ps) | D: transition (ps) | A: delay (ps) | A: transition (ps) |
|---|---|---|---|---|
| 1 ns | 443.6 | 177.1 | 637.2 | 238.4 |
| 5 ns | 453.7 | 180.5 | 652.2 | 240.0 |
| 20 ns | 460.9 | 183.6 | 664.1 | 241.5 |
| 100 ns | 466.9 | 186.7 | 675.9 | 243.1 |
| 1 µs | 468.4 | 187.5 | 679.4 | 243.9 |
| 10 µs | 468.3 | 187.5 | 676.9 | 243.8 |
| 100 µs | 468.3 | 187.5 | 676.9 | 243.8 |

In the first, 16-site layout of knv_th34w2_1 (commit a6146d1) the transitions at these two points moved from 227.5 ps and 299.4 ps after 1 ns to 253.1 ps and 323.3 ps after 100 µs, and the arcs check, which measured 240.4 ps and 307.2 ps, failed both by 5.3% and 5.4%. The redrawn cell's items all pass.

## Pin access

On commit 161141a, OpenROAD 26Q2's `pin_access` found no access point for pin A of knv_th22_1 and pin D of knv_th34w2_1, in each of R0, MY, MX and R180, with the cells placed alone and Metal2 to Metal5 as routing layers. The test `pin-access-committed` fails on that LEF with exactly those eight pins. In knv_th22_1 the Metal2 strap of Z ran 0.23 µm beside the track over A. In knv_th34w2_1 the internal Metal2 lay within 0.355 µm of every intersection that pins A, B and C covered, and D's only free intersection sat on a Metal1 stub 0.16 µm wide. After the redraw, `make pin-access` on commit ebd0cdf found an access point for each of the 64 pins of the four gates in the four orientations, and the LEF check finds a free intersection for every pin.

The new Metal1 and the moved strap change the extracted cells a little. The figures below come from `make` on commit ebd0cdf against the committed views of 161141a.

| Cell | Pin | Input capacitance before, typ / slow / fast (fF) | After (fF) |
|---|---|---|---|
| knv_th22_1 | A | 4.05 / 3.93 / 4.19 | 4.05 / 3.92 / 4.18 |
| knv_th34w2_1 | A | 5.29 / 5.11 / 5.48 | 5.30 / 5.12 / 5.49 |
| knv_th34w2_1 | B | 7.92 / 7.62 / 8.24 | 7.99 / 7.69 / 8.30 |
| knv_th34w2_1 | C | 8.66 / 8.41 / 8.96 | 8.69 / 8.45 / 9.00 |
| knv_th34w2_1 | D | 6.55 / 6.26 / 6.85 | 6.60 / 6.31 / 6.90 |

No delay or transition in the datasheets of the two cells moved by more than 0.4 ps. knv_th34w2_1 rises in 188.9 ps at the typical corner with 18.6 ps and 5 fF, 0.1 ps slower than before, and falls in 222.4 ps as before.
