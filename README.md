# jarsize

jarsize is a Tcl package that sizes, draws and characterises the linear half of a 900 MHz receiver front end on SKY130. It runs in the same tclsh that drives xschem, Magic and netgen. The first block is a double-balanced Gilbert mixer (`gilbert_mixer`), sized by the tool, emitted as a SPICE netlist and a Magic layout script, and judged by the machine's sign-off command.

```
lappend auto_path /path/to/jarsize/jarsize
package require jarsize
jarsize::mixer gilbert -rf 900e6 -lo 880e6 -vdd 1.8 -gain 8 -iip3 2
```

The sizing prints its predicted stack, currents, gain and IF pole at tt, ss_hot and ff_cold, refuses a point that leaves a device out of saturation, starves the LO quad or draws too much current, and writes `design/gilbert_mixer/`. The same `package require` works inside Magic's Tcl.

## Set-up on a fresh machine

| command | what it does |
|---|---|
| `make` | emits the mixer's views into build/, draws the layout with Magic into build/gds/gilbert_mixer.gds and runs our layout check on it |
| `make test` | runs `make`, then every unit test (tcltest), ending on a line `N passed, N failed` |

`make signoff` runs `signoff run signoff/mixer.toml`, and `make emit` rewrites the committed views after a change to the tool. `make crossings` runs the op bench at the two corner crossings outside CI. CI runs `.ci/run`, which installs what it needs and calls the same commands.

## Tools the project needs

PDK_ROOT with sky130A, Magic, netgen, ngspice, KLayout's Python module ($PYTHON_EXE), tclsh 8.6, and `signoff`, the machine's sign-off command. `signoff` is required: it runs DRC, LVS, extraction and every bench of the specification at the locked corners. Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints on every run.

## Repository

| folder | contents |
|---|---|
| jarsize/ | the Tcl package and the KLayout layout check |
| design/ | netlists and layout scripts emitted by jarsize |
| benches/ | ngspice decks that signoff runs, and their helper scripts |
| signoff/ | sign-off configurations, locked copies of the limits, the pending list |
| doc/ | design notes, the design review table and run times |
| tests/ | tcltest files, cases/ (our own inputs), fixtures/ (taken from elsewhere), faults/ (planted bugs) |
