# olitile

Layout generators in Magic Tcl and leaf cells drawn in Magic for the cold-start front end of a PV harvester on SKY130 with 1.8 V devices. The front end has two blocks for a wearable-sensor chip fed by a 0.40 to 0.70 V PV cell: the self-starting six-stage charge pump `dickson6` and the supply monitor `leveldet`.

## Build and test

```
make
make test
```

`make` builds every layout, netlist and view under `build/`. `make test` runs the project's own tests, then `signoff run signoff/olitile.toml`, then prints the open items of `signoff/pending`, and ends with a line `N passed, N failed`.

Runs outside CI have targets of their own: `make mc-long` (500 mismatch samples), `make study` (the pump switch study) and `signoff sim signoff/crossings.toml BENCH` (the corner crossings of `doc/crossings.md`). A test that is known to fail is kept and listed with its reason in `tests/misses`; it is reported and does not fail the run.

## Sign-off

The project needs the machine's `signoff` command. It judges DRC, LVS, extraction, views and every row of the specification, configured in `signoff/olitile.toml`, which includes the locked limits `signoff/olitile.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` still has the items of `signoff/pending` open.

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
