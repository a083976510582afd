# Results

knv_th23_1 is the first cell with every view that a digital flow reads. Its tables come from our own ngspice runs on the netlist that `signoff extract` writes, and the figures below say which run made them. Unless a section names another run, the figures come from `.ci/run` on a clean clone of commit 051661f on this machine's eight cores, in which the suite ended 443 passed, 0 failed and sign-off ended `SIGNOFF OPEN` with only listed items open.

## Characterisation

`flow/characterise.tcl` takes the arcs and side states from the reference model. Each rising arc of TH23 has two side states (the other asserted input is one of the two others), and each falling arc has one. Both side states of a rising arc are simulated at the four corner points of the kit's 7 × 7 grid, and the slower one is swept over the other 45 points. In every arc of this run the four corner points agreed on the slower side state, so no arc swept both.

| Corner | Arcs | Transients | Time of runs (s) | Wall time (s) |
|---|---|---|---|---|
| typ_1p20V_25C | 6 and the static run | 323 | 67.4 | 18.6 |
| slow_1p08V_125C | 6 and the static run | 323 | 58.7 | 20.5 |
| fast_1p32V_m40C | 6 and the static run | 323 | 72.4 | 13.7 |

Each rising arc takes 53 transients (8 at the corner points and 45 in the sweep), each falling arc 49, and the static run of input capacitance and leakage 17. One arc takes 9 to 14 s. Every transient starts from a state in which the cell has rested for 100 µs after each input change, for the reason given below.

The slower side state is chosen at the corner points only. At 18.6 ps and 300 fF the two side states of A rising differ by 2% (919.7 ps and 939.6 ps at the typical corner), so an ordering that flips between corner points would be found there, but one that flips only inside the grid would not.

## Budgets

| Item | Budget | Measured | State |
|---|---|---|---|
| CI on a clean clone, eight cores | at most 45 minutes | 137 s (1 s of tool checks, 136 s of `make test`) | met |
| CI on a clean clone, two cores | at most 60 minutes | 271 s (2 s of tool checks, 269 s of `make test`), in a run of the same commit held to two cores with `taskset -c 6,7` | met |
| transients for each cell and corner | at most 1,600 | 323 for knv_th23_1, against 441 with every side state swept | met |
| phase 1 characterisation | about 40 CPU-minutes | 3.3 CPU-minutes for knv_th23_1 at three corners | knv_th22_1, knv_th34w2_1 and knv_regtmr_1 are not characterised yet |
| cycle time, `ki` fanout, filter delay, slice bench | | not measured | their rows are in `signoff/pending` |

The plan counted 0.1 to 0.4 s for a gate transient. Here a transient takes about 0.2 s, including the 100 µs rest before each edge, which runs with long time steps.

## Hold bench

`bench/hold.sp` brings knv_th23_1 into each of the six hold states of the model and pushes 5 µA against the held level of Z for 5 ns. The shifts below are the largest over the three states of each kind, from the bench's run logs under `build/signoff/knevra/spec/hold/`.

| Corner | Flips | States | Z, hold0 (mV) | Z, hold1 (mV) | Y, worst (mV) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 0 | 6 | 33.3 | 18.9 | 1.3 |
| slow_1p08V_125C | 0 | 6 | 49.7 | 30.5 | 1.9 |
| fast_1p32V_m40C | 0 | 6 | 21.9 | 14.4 | 0.9 |

In the same run the fault `th23_hold_removed`, which removes XH1_Y from the schematic and the layout, was caught by `spec:hold_th23`. The design review expected an intact gate to move Z by up to 245 mV at the slow corner. The drawn cell moves it by 50 mV, which agrees with the 4.63% of the sizing bench in `doc/cells.md`.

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
