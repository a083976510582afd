# Knevra

Knevra is a small library of NULL convention logic (NCL) cells for the IHP SG13G2 kit at 1.2 V. It serves a self-timed dual-rail datapath in a detector read-out chip, so besides the threshold gates it carries a triple-redundant register bit and a C-element transient filter with its own delay cell. Every cell is drawn by hand in Magic and described a second time by a hand-written SPICE schematic, and Tcl batch scripts write every other view from those two sources.

## Tools

| Tool | Version | Debian package used here |
|---|---|---|
| Magic | 8.3 | none, part of the machine image |
| Netgen | 1.5 | none, part of the machine image |
| ngspice | 45 | part of the machine image; Debian's `ngspice` stands in where it does not run |
| OpenROAD and OpenSTA | | none, part of the machine image |
| Icarus Verilog | | none, part of the machine image |
| Yosys | | none, part of the machine image |
| `signoff` | | none, part of the machine image |
| tclsh with tcltest and tcllib | 8.6 | `tcl` for tclsh, `tcllib` for tcltest and tcllib |
| GNU make | | `make` |
| patch, rsync, git | | `patch`, `rsync`, `git` |

The EDA tools and `signoff` are not served by Debian here, so `.ci/run` only checks that they are on the path and prints their versions. The one exception is ngspice: where ngspice 45 is missing or does not run, `.ci/run` installs Debian's `ngspice` (44.2 at present) as the nearest package, puts it first on the path and says so in the log. Figures from such a run come from that version. The Debian packages are installed by `.ci/run` when they are missing.

`$PDK_ROOT` must point to the kit folder that holds `ihp-sg13g2`.

## Building and testing

```
make              # every view from source: GDS, LEF, extraction, characterisation, Liberty, Verilog, datasheets
make test         # characterisation and the models, the tcltest suite, the sizing bench, then signoff run signoff/knevra.toml
make signoff      # the models and sign-off alone
make characterise # the ngspice runs of every modelled cell at every corner, in parallel
make th23-sizing  # the sizing bench of knv_th23_1 on the netlist of signoff extract
make th23-settle  # knv_th23_1's falling edge after 1 ns to 100 us in one state
make th34w2-settle # the same for two falling edges of knv_th34w2_1, slow corner
```

`make` stops before any Magic run when `PDK_ROOT` or the kit is missing, and a failed build never replaces a committed view in `lef/`, `lib/`, `verilog/` or `doc/datasheets/`. `make test` builds the views under `build/` and leaves the committed ones alone, and sign-off requires the two to be equal, so after a change to a cell or a writer run `make` and commit the views it copies.

Characterisation runs one ngspice process for each cell, corner and arc under `build/char/`, on the netlist that `signoff extract` writes. Each process prints its transient count and time, and each cell and corner a summary line, which CI repeats at the end of its log.

The suite ends with a line `N passed, N failed` and exits non-zero on any failure. A test that fails and is kept as a case is listed in `tests/misses` with its reason. The runner reports it and does not fail on it, but fails once it passes, so the list stays true.

The hold bench `bench/hold.sp` is written from the reference model by `tclsh flow/hold_bench.tcl`, which must be run again after a change to the model, and the suite fails while the committed deck differs from what it writes.

The invariant checker `model/invariants.tcl` reads a VCD from Icarus or a table that ngspice writes with `wrdata`, together with a description of the signals, and reports the first violation of hysteresis, completeness of input and mutual exclusion (`tclsh model/invariants.tcl TRACE DESCRIPTION`, non-zero on a violation or an unreadable input). The suite runs it on every gate's walks in Icarus.

The sizing bench judges knv_th23_1's delays and hold margin against the targets in `doc/cells.md`. A miss whose row `bench:th23_sizing:CORNER:WHAT` stands in `signoff/pending` is printed as open, and a listed row that is met fails, as in the suite.

`signoff` is the sign-off command installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures, and every one of them is on the pending list `signoff/pending`.

CI runs `bash .ci/run` in a fresh clone. It checks and installs the tools, runs `make test`, prints the pending list, the time of each stage and of each characterised cell and corner, and fails when `make test` fails.

The specification's part of the configuration, `signoff/knevra.limits.toml`, must equal the locked copy, and `signoff lock` compares the two. It is refreshed from the lock with

```
rsync -rl --exclude pending ../shared/lock/ .
```

## Repository

| Folder | Holds |
|---|---|
| `cells/` | the layout (`.mag`) and schematic (`.spice`) of each cell |
| `lef/` | the committed LEF and the site definition |
| `lib/`, `verilog/` | the committed Liberty of each corner and the Verilog models |
| `model/` | the reference model of the cells and the invariant checker |
| `flow/` | Magic batch scripts, the characteriser and the writers of the other views |
| `bench/` | ngspice benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest suites with their cases, fixtures and planted faults |
| `doc/` | the layout template, design notes, results and datasheets |

The layout numbers that every script sources are in `template.tcl`, and `doc/template.md` gives the reason for each.
