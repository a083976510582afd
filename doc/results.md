# Results

knv_th23_1, knv_th22_1, knv_th22n_1, knv_th34w2_1, the voter knv_maj3_1 and the register bit knv_regtmr_1 are the cells with every view that a digital flow reads. Their tables come from our own ngspice runs on the netlist that `signoff extract` writes, and the figures below say which run made them. Unless a section names another run, the figures come from `.ci/run` on a clean clone of commit 8328889 on this machine's eight cores, in which the suite ended 596 passed, 0 failed and sign-off ended `SIGNOFF OPEN` with only listed items open.

## Characterisation

`flow/characterise.tcl` takes the arcs and side states from the reference model. Every side state of an arc is simulated at the four corner points of the kit's 7 × 7 grid, and the slowest one is swept over the other 45 points. Where the corner points disagree on the slowest, every side state is swept.

| Cell | Arcs | Side states, rising and falling | Arc transients with every side state swept | Transients per corner, with the static run |
|---|---|---|---|---|
| knv_th22_1 | 4 | 2 and 2 | 196 | 206 |
| knv_th23_1 | 6 | 6 and 3 | 441 | 323 |
| knv_th22n_1 | 6 | 3 and 5 | 392 | 408 |
| knv_th34w2_1 | 8 | 12 and 4 | 784 | 500, and 501 at the fast corner |
| knv_maj3_1 | 6 | 6 and 6 | 588 | 422, and 377 at the slow corner |
| knv_regtmr_1 | 20 | 16 and 16 | 1,568 | 1,457, and 1,052 at the slow corner |

The static run of input capacitance and leakage takes 10, 17, 16 and 31 transients for the four gates in that order, and 24 for the register. The register's 20 arcs are keyed by the output they move (D0 to Q0, KI to KO and so on), and each is measured on its own output with the grid's load while the other outputs carry 1 fF.

Two arcs swept more than one side state at every corner. RST rising, which clears Y of knv_th22n_1 from three states, takes 147 transients, because the slowest state is not the same at all four corner points. D completing B, C and D of knv_th34w2_1 takes 98, for two side states. Every other arc agreed at its corner points. At the fast corner, one leakage state of knv_th34w2_1 still moved by more than 1% at the end of the 100 µs rest and was run once more with a 1 ms rest, which gives the one extra transient.

At the typical and fast corners the register sweeps every side state of RST falling to Q0 and to Q1 (three each) and of RST rising to KO (six). Those states differ only in D and KI while RST clears the copies, so their delays agree within noise and the slowest changes between corner points. At the slow corner the corner points agreed on the slowest state of those three arcs, which took 57, 57 and 69 transients. knv_maj3_1 sweeps both side states of A rising and A falling at the typical and fast corners, and of A falling at the slow corner, because the two states (B or C asserted) time alike.
| Cell | typ_1p20V_25C, runs / wall (s) | slow_1p08V_125C, runs / wall (s) | fast_1p32V_m40C, runs / wall (s) |
|---|---|---|---|
| knv_th22_1 | 30.1 / 10.2 | 25.4 / 10.4 | 32.1 / 11.5 |
| knv_th23_1 | 73.7 / 20.5 | 68.3 / 16.0 | 75.8 / 16.9 |
| knv_th22n_1 | 49.2 / 22.9 | 47.4 / 24.6 | 52.5 / 17.7 |
| knv_th34w2_1 | 160.7 / 42.2 | 154.7 / 39.3 | 160.7 / 41.4 |

The runs add up to 930.6 s, 15.5 CPU-minutes for the four gates at three corners. A transient takes 0.1 to 0.3 s, including the 100 µs rest before each edge, which runs with long time steps.

The voter and the register were characterised in `.ci/run` on a clean clone of commit 37842eb, with nothing else running on the eight cores.

| Cell | typ_1p20V_25C, runs / wall (s) | slow_1p08V_125C, runs / wall (s) | fast_1p32V_m40C, runs / wall (s) |
|---|---|---|---|
| knv_maj3_1 | 62.2 / 15.4 | 49.0 / 14.7 | 72.8 / 20.1 |
| knv_regtmr_1 | 3,487.8 / 958.9 | 2,277.9 / 623.3 | 3,626.5 / 983.0 |

The register takes 156.5 CPU-minutes at three corners, 2.2 to 2.5 s a transient, against 45 to 60 CPU-minutes in the plan. Its RST arcs that sweep three side states take 147 transients and 322 to 363 s each, and RST rising to KO takes 294 transients and 598 to 725 s, the longest single target.

The slowest side state is chosen at the corner points only. For TH23 at 18.6 ps and 300 fF, the two side states of A rising differ by 2% (919.7 ps and 939.6 ps at the typical corner, in the run on commit 051661f), so an ordering that flips between corner points would be found there, but one that flips only inside the grid would not.

## Budgets

| Item | Budget | Measured | State |
|---|---|---|---|
| CI on a clean clone, eight cores | at most 45 minutes | 2,676 s (2 s of tool checks, 2,674 s of `make test`), in `.ci/run` on a clean clone of 37842eb with nothing else running. Of that, each corner of the register's characterisation ran 623 to 983 s from its first start to its last end, and the faults of sign-off 475 s. The same run on clean clones of 53463fd and dfca034, with nothing else running, took 2,659 s and 2,763 s, the faults of sign-off 454 s and 576 s | unmet in one run of three, listed in `signoff/pending` |
| CI on a clean clone, two cores | at most 60 minutes | not run since the register. Its characterisation alone is 156.5 CPU-minutes, over 78 minutes on two cores. Before the register, 679 s on ebd0cdf with `taskset -c 6,7` | unmet, listed in `signoff/pending` |
| transients for each cell and corner | at most 1,600 | 1,457 at the most, for knv_regtmr_1 | met |
| phase 1 characterisation | about 40 CPU-minutes | 15.5 CPU-minutes for the four gates, 3.1 for knv_maj3_1 and 156.5 for knv_regtmr_1 | over, because a register transient takes 2.2 to 2.5 s against the plan's 1.2 to 1.6 s |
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

## Register bit under a forced copy

`bench/tmr.sp` holds 18 knv_regtmr_1 registers, one for each case, on the extracted netlist. Each register runs in a handshake with an environment that answers KO and Q after 0.5 ns, and one copy is forced through 20 mS to its wrong level from 6 ns to 13.6 ns, which spans more than three DATA/NULL cycles at the slow corner. The run checks one cycle before the force, one during it and one after it. The figures below come from the sign-off run of `.ci/run` on commit 37842eb.

| Corner | Cases | Unmasked | Broken invariants at the ports |
|---|---|---|---|
| typ_1p20V_25C | 18 | 0 | 0 |
| slow_1p08V_125C | 18 | 0 | 0 |
| fast_1p32V_m40C | 18 | 0 | 0 |

In the same run both planted faults were caught at every corner. With input A of the rail-0 voter tied low (`regtmr_voter_cut_low`) the voter is AND(Q0b, Q0c), so forcing either of them low stops DATA0 (cases b0_low and c0_low, 2 unmasked). With it tied high (`regtmr_voter_cut_high`) the voter is OR(Q0b, Q0c), so holding either of them high through NULL stalls the handshake (b0_high and c0_high) and forcing either high during DATA1 asserts Q0 beside Q1 (b1_other and c1_other), 4 unmasked.

The environment and the cycle were checked by hand on case a0_low at the slow corner, in a run of `signoff sim signoff/knevra.toml tmr --corner slow_1p08V_125C` on the extracted register of commit 37842eb, with the crossings read from its trace at VDD/2. The 42 environment delays of that register came out between 0.4994 ns and 0.5006 ns. In the first cycle after reset the register took 348.8 ps from D0 rising to Q0 rising and 403.0 ps from D0 rising to KO falling. KI fell 55.0 ps before D0, so D0 ended the DATA wavefront, and the register took 316.2 ps from D0 falling to Q0 falling and 381.9 ps from D0 falling to KO rising. KO follows D0 through the voters' inner nodes, not through Q0, so the cycle is the two KO delays and the two environment delays, 403.0 + 500.4 + 381.9 + 499.8 = 1,785.1 ps, and the run measured 1.7851 ns from one rise of D0 to the next. The forced net sat at 5.834 mV while the copy drove 116.67 µA into the 20 mS, which is the same 5.834 mV. The schematic with a copy forced took at most 1.990 ns a cycle at the slow corner, in a run with `--schematic`, so the bench's parts of 2.5 ns are 1.26 times its slowest cycle.

One deck holds 2,052 extracted transistors and simulates 21.2 ns with a 10 ps step. In the sign-off run of the same `.ci/run` each corner's deck took 262 to 312 s from its start to its end, with other checks sharing the cores.

## KO of the register under load

`bench/ko_load.tcl` simulates the eight arcs of knv_regtmr_1 into KO again on the netlist of `signoff extract`, at the grid's first slew of 18.6 ps and in every side state, and compares the slowest side state's delay and transition with the Liberty at the same KO load. Its four conditions are Q0 and Q1 at 1 fF as in characterisation; the adder's loads, one knv_th23_1 A and one knv_th34w2_1 B input on each of Q0 and Q1 (12.13, 11.70 and 12.57 fF at the typical, slow and fast corners) and one knv_th22_1 A input on KO (4.05, 3.92 and 4.18 fF); and every output at 23.4 fF and at 108 fF. The figures come from `signoff sim signoff/knevra.toml ko_load`, one corner at a time, on commit 37842eb. The sign-off run of `.ci/run` on the same commit met the row at every corner.

| Corner | Misses of 64 | D0 rising to KO falling, adder's loads (ps) | The same, every output at 108 fF (ps) | Largest difference of a delay | Largest difference of a transition |
|---|---|---|---|---|---|
| typ_1p20V_25C | 0 | 251.4 (table 251.2) | 484.1 (table 486.8) | 1.3%, KI to KO falling at 108 fF | 2.9% (0.9 ps) |
| slow_1p08V_125C | 0 | 400.2 (table 400.3) | 786.0 (table 794.7) | 1.5%, D0 to KO rising at 108 fF | 2.8% (1.3 ps) |
| fast_1p32V_m40C | 0 | 166.2 (table 166.2) | 321.1 (table 323.7) | 1.1%, RST to KO rising at 1 fF | 2.6% (0.6 ps) |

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

knv_maj3_1 and knv_regtmr_1 reach every pin in the four orientations as well, 16 and 28 pins, in the suite's `pin-access-committed` in `.ci/run` on commit 37842eb. The register's first LEF carried the Metal3 runs of KI, RST, D0, D1, Q0 and Q1 as pin shapes, because Magic writes every shape of a pin's net as the pin. On that LEF `pin_access` took 10 min 29 s of CPU on the register alone, in a run made while the register was drawn. With the pins' Metal3 written as OBS, a run of `flow/pin_access.tcl` on the register and the voter together took 25 s, and every pin still had an access point.
