# gm/ID tables

The gm/ID tables describe the kit's transistors for the sizing. A table holds one device (nfet_01v8 or pfet_01v8) at one corner and temperature, at one width, over a grid of L, VSB, VDS and VGS. Every current, conductance and capacitance in it is per um of width, so a device of N units has N times the table's figures at the same bias. The kit bins its models by width, so a table is built at the width of the devices that read it: at the same VSG a pfet_01v8 of W 8 um and L 1 um carries 17 percent less current per um than one of 5 um.

`make` builds the tables that the sizing reads into build/gmid, at tt, ss and ff with VSB of 0, 0.3, 0.6 and 0.9 V (the quad's source reaches 0.7 V at an LO peak):

| device | W (um) | L (um) | read for |
|---|---|---|---|
| nfet_01v8 | 5 | 0.15 and 1 | RF pair, quad and replica; reference |
| pfet_01v8 | 8 | 1 | reference and replica mirrors |

The file build/gmid/tables.list is written last, and `make` rebuilds the set when jarsize/gmid.tcl changes. `make GMID_JOBS=2` caps the number of ngspice runs at once. The tables are never committed.

## Building a table

```
jarsize::gmid build -device nfet_01v8 -L {0.15 0.3 0.5} -corners {tt ss ff}
```

| option | default | meaning |
|---|---|---|
| -device | required | nfet_01v8 or pfet_01v8 |
| -L | required | lengths in um, 0.15 to 100 |
| -corners | required | process sections of the combined library: tt, ss, ff, sf, fs |
| -temp | corner | one temperature for every corner (-55 to 150 C), or `corner` for each corner's own |
| -width | 5 | W of every instance, in um |
| -vsb | 0 0.3 0.6 | source-bulk voltages swept, in V |
| -kit | $PDK, else sky130A | kit under $PDK_ROOT; it must hold libs.tech/combined/sky130.lib.spice |
| -out | build/gmid | folder of the tables; the decks and logs go to OUT/work |
| -jobs | number of cores | ngspice runs at once, never more than the corners |

A corner's own temperature is that of the locked corner with the same process (tt 27 C, ss 125 C, ff -40 C), and 27 C for sf and fs. The command returns the list of files it wrote. A table at its corner's own temperature is OUT/DEVICE_CORNER.tsv, and one at another temperature is OUT/DEVICE_CORNER_TEMP.tsv, where the temperature is written with m for a minus sign and p for a decimal point (nfet_01v8_ss_27.tsv, nfet_01v8_tt_m40.tsv, nfet_01v8_fs_85p5.tsv).

Each corner is one ngspice batch run with one thread, which loads the combined library once (`.lib FILE CORNER`). VGS and VDS run from 0 to 1.8 V in 25 mV steps. Every pair of L and VGS has its own instance, with its own gate source and a 0 V meter in its drain, hung from shared gate, drain and bulk sources. For each VSB and VDS the run does an op, an ac at 1 MHz with the gate excited, and an ac at 1 MHz with the drain excited, and writes the three plots to binary rawfiles. jarsize turns these into the table and deletes them. The columns come from:

| column | unit | source |
|---|---|---|
| ID_W | A/um | current in the drain meter, op |
| GM_W | S/um | real part of the drain meter current, gate excited |
| GDS_W | S/um | real part of the drain meter current, drain excited |
| CGG_W | F/um | imaginary part of the gate source current over 2 pi f, gate excited |
| VTH | V | the model's vth (`@m.x...[vth]`), as a magnitude |

We do not use the instance parameters that a DC sweep can save (`@m...[gm]`, `[gds]`, `[cgg]`), because they describe the BSIM4 core behind the kit's source and drain resistances, and the model's cgg leaves out the overlap and fringe capacitance. One op and one 1 MHz ac of a single nfet_01v8 (W=5, L=0.15, VGS = VDS = 0.9 V, VSB = 0, tt) in ngspice-45 gave these figures:

| figure | instance parameter | at the terminals |
|---|---|---|
| gm | 1.789 mS | 1.738 mS |
| gds | 101.5 uS | 98.6 uS |
| cgg | 3.91 fF | 6.31 fF |

The instance cgg is the same in a DC sweep and in an .op, so comparing those two would not have shown that it misses 2.46 fF (cgso plus cgdo), which put fT 61 percent high.

For pfet_01v8 the run sweeps negative gate and drain voltages with the bulk above the source, and the table stores magnitudes. Its VGS, VDS and VSB columns stand for VSG, VSD and VBS, and ID flows from source to drain, so lookups take positive values for both types. The header says so.

## File format

A table is tab-separated text. It begins with the line `# jarsize gm/ID table`, then header lines of the form `# key<TAB>value`, then the column line `L VSB VDS VGS ID_W GM_W GDS_W CGG_W VTH`, then one row per grid point. The rows run with L outermost, then VSB and VDS, and VGS fastest.

| header field | content |
|---|---|
| kit | kit name (sky130A) |
| model | the combined library file that was loaded |
| device, corner, temp, width | as built, temperature in C and width in um |
| L, VSB | the swept values |
| VDS, VGS | start, stop and step of the grid |
| polarity, method, units | the sign convention, how the columns were measured, the units |
| command | the jarsize::gmid build command that wrote it |
| simulator, built | ngspice version and build time |
| cut | only in a table cut for the unit tests, how it was cut |

## Lookups

```
jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.15 -vgs 0.9 -vds 0.9 ?-vsb 0? ?-temp T? ?-kit K? ?-dir build/gmid?
```

The result is a dict:

| key | unit | value |
|---|---|---|
| id_w | A/um | ID/W |
| gm_id | 1/V | gm/ID |
| gds_id | 1/V | gds/ID |
| cgg_w | F/um | cgg/W |
| vth | V | threshold |
| ft | Hz | gm/(2 pi cgg) |

The stored columns are interpolated linearly in VGS and VDS between the surrounding grid points, and the ratios are taken afterwards. Across VSB the current and the two conductances are interpolated on their logarithm, and the capacitance and VTH linearly. The current falls close to exponentially with VSB, so a straight line between 0 and 0.3 V overestimates it: for the reference's MB2 (W 16 um, L 1 um, VGS 0.706 V, VDS 0.405 V, VSB 0.095 V, tt) the linear form read 26.5 uA, the logarithmic one 23.9 uA and an ngspice op 24.3 uA, which set the reference current 10 percent high. L must be a swept length, within 1e-6 um. A VGS, VDS or VSB outside the swept range is an error that names the quantity, the value and the range, and so is a point where ID_W or CGG_W is not positive (at VDS = 0, for example), because the ratios are undefined there.

The sizing calls the procedures behind lookup directly:

| procedure | returns |
|---|---|
| `jarsize::gmid::table DEVICE CORNER ?TEMP? ?DIR? ?KIT?` | a handle; each file is read once per process, checked as it is read, and held to the kit, device, corner and temperature asked for |
| `jarsize::gmid::at HANDLE L VGS VDS VSB` | the same dict as lookup |
| `jarsize::gmid::vgs_for HANDLE L KEY VALUE VDS VSB` | the VGS at which id_w or gm_id equals VALUE, or an error if no VGS on the grid gives it |
| `jarsize::gmid::kinks HANDLE` | the kinks found when the table was read, each a dict of L, VSB, VDS, VGS and the gm/ID before and at the kink |

For id_w, vgs_for bisects over the VGS grid, since ID/W rises with VGS at any VDS above zero, and solves inside the step to 1e-9 of VALUE. For gm_id it searches from the top of the VGS grid down and stays on the upper branch of the curve, from the top down to the first VGS where gm/ID stops rising as VGS falls. This matters for the pfet, whose gm/ID has a second hump below threshold (see below): a value on that hump would otherwise give a second answer at a much lower current density. Inside a grid step the gm_id answer is solved exactly for the interpolated table, so at() at the returned VGS gives VALUE back.

## The check as a table is read

A row with the wrong number of columns, a field that is not a plain decimal number (NaN and Inf included), a missing header field, a missing column line, a row out of grid order (a hole in the grid), a table cut short or a row past the grid is an error that names the file and, for a row, its line. A table whose header names another kit, device, corner or temperature than the one asked for is refused.

Then gm/ID must fall with VGS above threshold. At every VDS of 0.1 V and up, each VGS step that starts at VTH + 50 mV or more is checked, and a step where gm/ID rises is a kink. Each kink is printed once to stderr as `jarsize::gmid: kink in FILE at L= VSB= VDS= VGS=` (the VGS at the top of the step) and returned by kinks. If more than a tenth of the checked steps rise, the table is refused as garbled: a table with its ID and gm columns swapped rises almost everywhere. A table with no step to check is refused too, because its gm/ID cannot be checked.

## What the kit's tables show

Tables of both devices at W 5 um, L of 0.15, 0.3, 0.5 and 1 um and VSB of 0, 0.3 and 0.6 V, built on 2026-12-25 with ngspice-45 on sky130A, all pass the check, and none has a kink: 22674 to 36457 steps were checked in each. The set that `make` now builds passes too (the real-tables unit test). The pfet's odd gm/ID curves all lie below VTH + 50 mV, where the check does not look. The upper branch that vgs_for uses ends at VDS = 0.9 V, VSB = 0 as follows:

| device, corner | L (um) | upper branch down to VGS (V) | largest gm/ID on it (1/V) | largest gm/ID of the curve (1/V) | VTH (V) |
|---|---|---|---|---|---|
| nfet_01v8 tt | 0.15 | 0.250 | 24.30 | 24.30 | 0.708 |
| nfet_01v8 tt | 1 | 0.250 | 27.12 | 27.12 | 0.590 |
| pfet_01v8 tt | 0.15 | 0.625 | 15.31 | 24.55 at 0 V | 0.696 |
| pfet_01v8 tt | 1 | 0.575 | 28.51 | 28.51 | 1.022 |
| pfet_01v8 ss | 0.15 | 0.475 | 11.86 | 18.21 at 0 V | 0.571 |
| pfet_01v8 ss | 1 | 0.375 | 22.05 | 22.05 | 0.881 |
| pfet_01v8 ff | 0.15 | 0.700 | 19.58 | 23.81 at 0.075 V | 0.749 |
| pfet_01v8 ff | 0.3 | 0.975 | 20.36 | 34.46 at 0.575 V | 1.039 |
| pfet_01v8 ff | 1 | 1.075 | 21.37 | 34.70 at 0.700 V | 1.115 |

At VDS = 0.9 V the nfet curves fall from a single weak-inversion peak at every corner and length. The short pfet has a dip and a second rise in moderate inversion (at tt its gm/ID falls to 14.2 at VSG = 0.4 V and climbs back to 15.3 at 0.625 V), and at ff (-40 C) every pfet length turns on in two stages, with the upper branch ending just under VTH. At tt the long pfet shows the same two stages only as a shoulder (gm/ID of 18.2 to 17.2 from 0.85 to 0.95 V), which does not end the branch. So the sizing cannot ask a pfet at ff for more than about 20 1/V (19.6 to 21.6 over the four lengths), and vgs_for says so with the branch's range.

## Second opinion

The unit tests build the nfet_01v8 and pfet_01v8 tables at tt for L = 0.15 and VSB of 0 and 0.3 V, and compare them at a grid node, VGS = VDS = 0.9 V and VSB = 0.3 V, with a separate ngspice run of one device. That run takes ID from an op, gm from two more devices at VGS 1 mV below and above, and cgg from the gate current of a fourth device on a 20 mV ramp over 2 ns through the point. gm/ID, ID/W and cgg/W must agree within 1 percent. They agree within 1e-4 at present, so the limit catches a factor of 2, a swapped column or a return to the instance parameters (about 3 percent on gm and 38 percent on cgg at the point in the table above). The node is on the grid, so no interpolation error enters, and VSB = 0.3 V puts the bulk polarity to the test. A copy of jarsize/gmid.tcl with the bulk sign flipped failed both cases, with ID/W at 2.0 times (nfet) and 2.5 times (pfet) the second opinion.

The unit tests also use a table cut from the built nfet_01v8 tt table (tests/cases/gmid/nfet_01v8_tt.tsv, L of 0.15 and 0.5, VSB of 0 and 0.3, VDS 0.5 to 0.55 V, VGS 0.6 to 1 V), which its cut line describes. `tclsh tests/cases/cut_gmid_table.tcl SOURCE OUT {L..} {VSB..} {VDS start stop} {VGS start stop}` makes such a cut.
