# jarsize

jarsize is a Tcl package that sizes, draws and characterises the linear half of a 900 MHz receiver front end on SKY130. It runs in the same tclsh that drives xschem, Magic and netgen. The first block is a double-balanced Gilbert mixer (`gilbert_mixer`), sized by the tool, emitted as a SPICE netlist and a Magic layout script, and judged by the machine's sign-off command.

```
lappend auto_path /path/to/jarsize/jarsize
package require jarsize
jarsize::mixer gilbert -rf 900e6 -lo 880e6 -vdd 1.8 -gain 8 -iip3 2
```

The sizing reads the kit's devices from gm/ID tables (`make gmid` builds them into build/gmid). It prints its predicted stack, currents, gain, IIP3, P1dB and IF pole at tt, ss_hot and ff_cold, refuses a point that leaves a device out of saturation, starves the LO quad or draws too much current, and writes `design/gilbert_mixer/`. The same `package require` works inside Magic's Tcl.

```
jarsize::gmid build -device nfet_01v8 -L {0.15 0.3 0.5} -corners {tt ss ff}
jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.15 -vgs 0.8 -vds 0.5
jarsize::ip3 -pin -30 -fund -35.96 -im3 -90.6   ;# IIP3 -2.68 dBm, OIP3 -8.64 dBm
```

doc/gmid.md describes the tables, and doc/mixer.md the mixer and its sizing.

## Set-up on a fresh machine

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables into build/gmid, emits the mixer's views from them into build/, draws the layout with Magic into build/gds/gilbert_mixer.gds and runs our layout check on it |
| `make test` | runs `make`, then every unit test (tcltest), ending on a line `N passed, N failed` |

The test files run side by side, each in its own tclsh, as many at once as the machine has processors (`JARSIZE_TEST_JOBS=2 make test` sets another count), and their outputs are printed whole in name order. `make gmid` builds only the gm/ID tables (`make GMID_JOBS=2 gmid` runs at most two ngspice processes at once). `make signoff` runs `signoff run signoff/mixer.toml`, and `make emit` rewrites the committed views after a change to the tool, from the tables already in build/gmid. `make crossings` runs the op bench at the two corner crossings outside CI. `tclsh benches/wiring_loss.tcl NETLIST` runs the conv bench at tt on an RC-extracted netlist with the wiring of one net at a time shorted, also outside CI (doc/mixer.md, Extraction). CI runs `.ci/run`, which installs what it needs and calls the same commands.

## Tools the project needs

PDK_ROOT with sky130A, Magic, netgen, ngspice, KLayout's Python module ($PYTHON_EXE), tclsh 8.6, and `signoff`, the machine's sign-off command. `signoff` is required: it runs DRC, LVS, extraction and every bench of the specification at the locked corners. Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints on every run.

## Repository

| folder | contents |
|---|---|
| jarsize/ | the Tcl package and the KLayout layout check (layout_check.py). The layout emitter is layout.tcl, which loads the shared parts layout_cells.tcl, layout_arrays.tcl, layout_routing.tcl and layout_script.tcl, then the mixer's floorplan layout_gilbert.tcl |
| design/ | netlists and layout scripts emitted by jarsize |
| benches/ | ngspice decks that signoff runs, and their helper scripts |
| signoff/ | sign-off configurations, locked copies of the limits, the pending list |
| doc/ | design notes (layout.md on the layout emitter), the design review table and run times |
| tests/ | tcltest files, cases/ (our own inputs), fixtures/ (taken from elsewhere), faults/ (planted bugs) |
