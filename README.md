# olitile

Layout generators in Magic Tcl and leaf cells drawn in Magic for the cold-start front end of a PV harvester on SKY130 with 1.8 V devices. The front end has two blocks for a wearable-sensor chip fed by a 0.40 to 0.70 V PV cell: the self-starting six-stage charge pump `dickson6` and the supply monitor `leveldet`.

## Build and test

```
export PDK_ROOT=/opt/pdk
make
make test
```

`PDK_ROOT` must name the folder that holds `sky130A`, and `make` stops at once when it is unset or holds no Magic set-up. `make` builds every layout, netlist and view under `build/` in about ten seconds. `make test` runs the project's own tests, then `signoff run signoff/olitile.toml`, then prints the open items of `signoff/pending`, and ends with a line `N passed, N failed`.

On this machine the own tests take about four minutes, and the layout checks of the signoff run (drc, lvs and pex) about half a minute on four cores. The benches of the specification take the rest of the run. On two cores `.ci/run` took 46 minutes on a fresh clone of commit 663df9f, of which the specification's benches took 38 minutes and the faults 3 minutes. `make test JOBS=2` (and likewise `make signoff JOBS=2`) passes `-j 2` to signoff, so that it uses two cores. While working, `signoff run signoff/olitile.toml --only drc,lvs,pex -j 2` runs the layout checks alone. That run ends `SIGNOFF PARTIAL`, because `--only` leaves the other checks out, and its LVS line reads `OPEN` with one failed item, `welltap`. Signoff's LVS cannot compare a cell that holds no device, so the row `olitile:lvs:welltap` of `signoff/pending` keeps that item open and the own tap check stands in for it. Any other open or failed item is a fault.

Runs outside CI have targets of their own: `make mc-long` (500 mismatch samples), `make study` (the pump switch study), `tclsh benches/study/junction.tcl vddmin` (the detector's VDD_min study), and `signoff sim signoff/crossings.toml BENCH` for the pump and `signoff sim signoff/crossings_leveldet.toml BENCH` for the detector (the corner crossings of `doc/crossings.md`). A test that is known to fail is kept and listed with its reason in `tests/misses`; it is reported and does not fail the run.

## Generators in Magic

The generators are Tcl commands of the `olitile` package, run inside Magic from the project's root. Each draws one cell, saves it as `build/mag/NAME.mag` and returns its name. Start Magic with the kit's set-up, then load the package and put the leaf cells on the search path:

```
magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
```

```
source tcl/olitile.tcl
addpath mag
addpath build/mag
olitile::dickson -stages 4 -cfly 6p
olitile::netlist dickson -stages 4 -cfly 6p
olitile::pair -dev pfet_01v8_lvt -pattern ABBA -dummies 2
olitile::mirror -dev nfet_01v8 -ratio 1:3 -l 1
olitile::mimarray -unit 2p -n 3
olitile::leveldet -trip 1.2 -hyst 0.1
olitile::netlist pair -dev pfet_01v8_lvt -pattern ABBA -dummies 2
olitile::guardring -cell pair_pfet_01v8_lvt_w2_l0p5_m4_abba_d2 -type p+ -width 1.0
```

Without a display, add `-dnull -noconsole` to the start line, as the Makefile does. `olitile::netlist KIND OPTIONS` takes the same options as the generator and writes the schematic `build/netlist/NAME.spice`. It needs no Magic, so `tclsh` will do:

```
echo 'source tcl/olitile.tcl; olitile::netlist mirror -dev nfet_01v8 -ratio 1:3 -l 1' | tclsh
```

The ring generator reads the layout and the schematic of the cell it encloses, so the netlist of that cell must be written first. A cell generated in an earlier session is found by Magic only with `addpath build/mag`, and the ring generator says so when it is missing. A p+ ring sits in the substrate, so it takes the cell's substrate port (the body of its nfets, or VSS where the cell has a p+ tap of its own) and no other port. Around a cell without one, the ring brings out its net as a new port.

Every ring is added to the list `build/ringed`, and `tclsh tests/ringcheck.tcl` checks each ring on it for a closed tap tied to its net. A ring drawn by hand stays on the list when `make` draws its own rings again, and `make clean` empties it.

| Command | Options, with their defaults and limits |
|---|---|
| `olitile::dickson` | `-stages 6` (2 to 12), `-cfly 10p` (a multiple of the 2p unit, at most 20p), `-dcts pmos` |
| `olitile::pair` | `-dev nfet_01v8_lvt`, `-w 2` and `-l 0.5` (um, kit minimum to 10 and 20), `-m 4` (fingers a device, 1 to 32), `-pattern ABBA` (or ABAB, AABB), `-dummies 1` (0 to 4) |
| `olitile::mirror` | `-dev pfet_01v8`, `-ratio 1:4` (1:1 to 1:16), `-w 2`, `-l 2` (as for the pair) |
| `olitile::mimarray` | `-unit 2p` (a multiple of the 2p leaf, at most 8p), `-n 5` (1 to 32 units, at most 32 leaves in all) |
| `olitile::guardring` | `-cell` (required), `-type p+` (or n+), `-width 0.5` (um, 0.29 to 5), `-net` (the cell's substrate port for p+, or a new port VSS where it has none, and NW for n+) |
| `olitile::leveldet` | `-trip 1.2` (V, the only characterised trip), `-hyst 0.1` (V, the only characterised hysteresis) |

Every command also takes `-name`. Lengths are in um on the 5 nm grid, and a capacitance is written `6p`, `6pF` or `6e-12`. Counts and lengths are plain decimal numbers, so `010` is read as ten, and a padded number, a sign or `0x8` is refused. A bad option stops the command with a one-line error that names it, and a command that fails leaves no cell in Magic and no file behind.

The centroid check `olitile::centroid_check LAYOUT GA GB` holds two devices to a common centroid, within one grid step. An ABBA pair and a mirror with an even output count (checked with `-by diffusion`) meet it. ABAB and AABB pairs fail it by design: an ABAB pair of four fingers a device has its centroids 1.38 um apart.

## Sign-off

The project needs the machine's `signoff` command. It judges DRC, LVS, extraction, views and every row of the specification, configured in `signoff/olitile.toml`, which includes the locked limits `signoff/olitile.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` still has the items of `signoff/pending` open.

A configuration for cells of one's own must list the leaf cells they place, or LVS stops with `the schematic of dickson4_6p has no .subckt dcts_n, which dickson4_6p uses`. For the pump above, `signoff/mine.toml` reads:

```
kind = "analog"
kit = "sky130"

[library]
cells = ["dcts", "dcts_n", "clkinv", "clkinv_wide", "mim2p"]
layout = "mag/{cell}.mag"
mag_path = ["mag"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "dickson4_6p"
layout = "build/mag/dickson4_6p.mag"
schematic = "build/netlist/dickson4_6p.spice"
```

and `signoff run signoff/mine.toml --only drc,lvs,pex` checks it. A pair, mirror or MiM array needs only the leaves it places (`mim2p` for an array, none for a pair or mirror), and the detector needs `detpnp`. The detector's schematic holds the subcircuit of its comparator pair, which `olitile::leveldet` draws as a cell of its own (`leveldet_pair`) beside `build/mag/leveldet.mag`. A ring needs the cell inside it as a `[[cell]]` of its own, with that cell's leaves, or LVS stops with `the schematic of mirror_1to4_ring has no .subckt mirror_1to4, which mirror_1to4_ring uses`. For the ring around the mirror, the configuration keeps the `kind`, `kit` and `[library]` lines above, without `cells`, and lists two cells:

```
[[cell]]
name = "mirror_1to4"
layout = "build/mag/mirror_1to4.mag"
schematic = "build/netlist/mirror_1to4.spice"

[[cell]]
name = "mirror_1to4_ring"
layout = "build/mag/mirror_1to4_ring.mag"
schematic = "build/netlist/mirror_1to4_ring.spice"
```

## Tools and packages

| Tool | Use |
|---|---|
| Magic 8.3 | leaf layouts, generators, GDS |
| netgen | LVS, through `signoff` |
| ngspice 45 | benches and studies, one thread a run |
| KLayout | DRC deck, through `signoff` |
| xschem 3.4 | symbols and testbench schematics, netlisted in batch with the kit's `xschemrc` |
| OpenVAF | Verilog-A behavioural models, compiled for ngspice |
| Tcl 8.6 with tcltest and tcllib (Debian packages `tcl`, `tcllib`) | generators, runners and own tests |
| SKY130 PDK (`sky130A` under `PDK_ROOT`) | models, Magic technology, decks |

Magic, netgen, ngspice, KLayout, xschem, OpenVAF, `signoff` and the PDK come with the machine. `.ci/run` installs the Debian packages and checks that the rest is present. Every package the specification names is served, so no substitute is used.

## Layout of the repository

| Path | Contents |
|---|---|
| `tcl/` | the `olitile` package: generators, netlist writer, sizing equations, own checks |
| `mag/`, `cells/` | leaf layouts and their SPICE schematics |
| `benches/` | ngspice decks of the specification rows, named after the bench |
| `benches/study/` | schematic study decks and their runner |
| `views/` | LEF, xschem symbols and testbenches, Verilog-A models |
| `signoff/` | sign-off configuration, locked limits, open items |
| `doc/` | datasheets, study reports, design review table |
| `tests/` | tcltest files, own inputs in `cases/`, planted faults in `faults/` |
