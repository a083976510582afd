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
make pin-access   # OpenROAD's pin access on every row cell alone in R0, MY, MX and R180
make characterise # the ngspice runs of every modelled cell at every corner, in parallel
make th23-sizing  # the sizing bench of knv_th23_1 on the netlist of signoff extract
make th23-settle  # knv_th23_1's falling edge after 1 ns to 100 us in one state
make th34w2-settle # the same for two falling edges of knv_th34w2_1, slow corner
```

`make` stops before any Magic run when `PDK_ROOT` or the kit is missing, and a failed build never replaces a committed view in `lef/`, `lib/`, `verilog/` or `doc/datasheets/`. `make test` builds the views under `build/` and leaves the committed ones alone, and sign-off requires the two to be equal, so after a change to a cell or a writer run `make` and commit the views it copies.

Characterisation runs one ngspice process for each cell, corner and arc under `build/char/`, on the netlist that `signoff extract` writes. Each process prints its transient count and time, and each cell and corner a summary line, which CI repeats at the end of its log.

The suite ends with a line `N passed, N failed` and exits non-zero on any failure. A test that fails and is kept as a case is listed in `tests/misses` with its reason. The runner reports it and does not fail on it, but fails once it passes, so the list stays true.

The hold bench `bench/hold.sp` is written from the reference model by `tclsh flow/hold_bench.tcl`, which must be run again after a change to the model, and the suite fails while the committed deck differs from what it writes.

The forced-copy bench `bench/tmr.sp` of knv_regtmr_1 and the description of its trace `bench/tmr.desc` are written by `tclsh bench/tmr_bench.tcl`, and the suite fails while either differs from what it writes. After each run of the deck, signoff runs `bench/tmr_post.tcl`, which gives the trace to the invariant checker and prints the count of broken invariants. The row `tmr_invariants` of `signoff/knevra.toml` holds that count at zero.

The KO load bench `bench/ko_load.tcl` simulates every arc of knv_regtmr_1 into KO again, in four ngspice runs at once: with Q0 and Q1 at 1 fF as in characterisation, with the planned adder's loads on Q0, Q1 and KO, and with every output at 23.4 fF and at 108 fF. It takes each arc's slowest side state at the smallest slew of the grid and compares its delay and transition with the Liberty of the corner, which they must match within 5% or 2 ps. signoff runs it as a command bench at each corner on the extracted netlist, and the row `ko_load` of `signoff/knevra.toml` holds its count of misses at zero. `signoff sim signoff/knevra.toml ko_load --corner typ_1p20V_25C` runs it alone.

The invariant checker `model/invariants.tcl` reads a VCD from Icarus or a table that ngspice writes with `wrdata`, together with a description of the signals, and reports the first violation of hysteresis, completeness of input and mutual exclusion (`tclsh model/invariants.tcl TRACE DESCRIPTION`, non-zero on a violation or an unreadable input). The suite runs it on every gate's walks in Icarus.

The suite runs OpenROAD's `pin_access` on every row cell of `signoff/knevra.toml` alone, on the committed LEF, in R0, MY, MX and R180 with Metal2 to Metal5 as routing layers, and fails on any pin without an access point (`make pin-access` runs the same check). A cell added to the list is tried with no change to the test.

The sizing bench judges knv_th23_1's delays and hold margin against the targets in `doc/cells.md`. A miss whose row `bench:th23_sizing:CORNER:WHAT` stands in `signoff/pending` is printed as open, and a listed row that is met fails, as in the suite.

`signoff` is the sign-off command installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures, and every one of them is on the pending list `signoff/pending`.

CI runs `bash .ci/run` in a fresh clone. It checks and installs the tools, runs `make test`, prints the pending list, the time of each stage and of each characterised cell and corner, and fails when `make test` fails.

The specification's part of the configuration, `signoff/knevra.limits.toml`, must equal the locked copy, and `signoff lock` compares the two. It is refreshed from the lock with

```
rsync -rl --exclude pending ../shared/lock/ .
```

## Using the library

Our cells stand in the rows of a block beside the kit's cells. They have their own site, KnevraSite, which is 0.48 by 3.78 µm like the kit's CoreSite, and they carry no well or substrate ties, so every row that can hold them needs our tap cell knv_tap_1. The examples below run in the block's folder with this repository at `knevra/` (a checkout or a link), for a netlist `top.v` of module `top`, its constraints `top.sdc` and a testbench `tb.v`. `tests/usage.test` runs every block of this section on the example in `tests/cases/usage/`.

The kit's files are in `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/`, ours in this repository.

| View | Kit | Knevra |
|---|---|---|
| technology LEF | `lef/sg13g2_tech.lef` | |
| cell LEF | `lef/sg13g2_stdcell.lef` | `lef/knevra.lef` |
| Liberty, typ_1p20V_25C | `lib/sg13g2_stdcell_typ_1p20V_25C.lib` | `lib/knevra_typ_1p20V_25C.lib` |
| Liberty, slow_1p08V_125C | `lib/sg13g2_stdcell_slow_1p08V_125C.lib` | `lib/knevra_slow_1p08V_125C.lib` |
| Liberty, fast_1p32V_m40C | `lib/sg13g2_stdcell_fast_1p32V_m40C.lib` | `lib/knevra_fast_1p32V_m40C.lib` |
| Verilog | `verilog/sg13g2_stdcell.v`, `verilog/sg13g2_udp.v` | `verilog/knevra.v` |

### OpenROAD

The technology LEF is read first, then the kit's cells, then `lef/knevra.lef`, which holds the site and every cell. The three files read with no warning. The per-cell files `lef/CELL.lef` leave the site out, so `lef/knevra_site.lef` must be read before them, or OpenROAD warns that the site is unknown.

```tcl openroad
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_lef knevra/lef/knevra.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty knevra/lib/knevra_typ_1p20V_25C.lib
read_verilog top.v
link_design top
```

The floorplan is the kit's. When the netlist holds any of our cells, OpenROAD 26Q2 with `initialize_floorplan -site CoreSite` lays a row of KnevraSite over every row of CoreSite, so our cells can be placed in any row of the core and only the taps make a row safe for them. Every row gets knv_tap_1 at the positions of `taps::positions` in `flow/taps.tcl`, which are a tap at each end and the others 55.68 µm apart, shifted by half that in alternate rows. The core must have an even number of rows, so that each NWell has its partner row across VDD. The taps are placed FIRM, and the placers leave them where they are.

```tcl openroad
initialize_floorplan -die_area {0 0 70.08 22.68} -core_area {4.80 3.78 65.28 18.90} -site CoreSite
source knevra/template.tcl
source knevra/flow/taps.tcl
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set bottom [[$block getCoreArea] yMin]
foreach row [$block getRows] {
    if {[[$row getSite] getName] ne $template(site_name)} {
        continue
    }
    set box [$row getBBox]
    set index [expr {round(([$box yMin] - $bottom) / $micron / $template(row_height))}]
    set width [expr {([$box xMax] - [$box xMin]) / $micron}]
    foreach left [taps::positions template $width $index] {
        set location [list [expr {[$box xMin] / $micron + $left}] [expr {[$box yMin] / $micron}]]
        place_inst -name tap_[incr number] -cell $template(tap_cell) -location $location \
            -orientation [$row getOrient] -status FIRM
    }
}
```

```tcl openroad
make_tracks
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement
detailed_placement
check_placement
```

### OpenSTA

The SDF for Icarus must be written with `-include_typ`. Icarus takes the typical value of each triplet, and plain `write_sdf` writes `(min::max)` with none, so Icarus drops every IOPATH without a word and the cells keep the specify delays of `verilog/knevra.v`, which hold at the nominal slew and load only.

```tcl opensta
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty knevra/lib/knevra_typ_1p20V_25C.lib
read_verilog top.v
link_design top
read_sdc top.sdc
write_sdf -include_typ top.sdf
```

### Icarus Verilog

The testbench annotates the block's instance, here `dut`.

```verilog testbench
initial $sdf_annotate("top.sdf", dut);
```

The kit's two files are needed only when the block uses kit cells, and iverilog prints a `sorry` or a warning for many of their specify blocks.

```sh icarus
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
iverilog -gspecify -ginterconnect -o top.vvp tb.v top.v knevra/verilog/knevra.v $kit/sg13g2_stdcell.v $kit/sg13g2_udp.v
vvp top.vvp
```

`-gspecify` keeps the specify blocks that take the delays. OpenSTA writes an INTERCONNECT entry for every net, and without `-ginterconnect` each of them gives `SDF ERROR: ... Could not find intermodpath!`. Even with `-include_typ` OpenSTA writes VOLTAGE and TEMPERATURE in the header with no typical value, so vvp prints `SDF ERROR: top.sdf:N: Chosen value not defined.` for those two lines. They leave the delays alone, and any other `SDF ERROR` is a fault.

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
