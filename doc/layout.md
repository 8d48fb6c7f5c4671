# Layout emitter

The layout emitter draws a block as a Magic Tcl script. It never drives Magic itself. Every rectangle, instance and label is kept in memory, and the script writer turns them into the commands that Magic runs at the end. The committed design/gilbert_mixer/gilbert_mixer_layout.tcl is that script for the mixer (`make emit` writes it), and `make` has Magic source it and write build/gds/gilbert_mixer.gds, which our layout check then reads.

## Design

Geometry is kept in integer grid units of 5 nm (the rule `grid`, 200 units per um), so sums, halves and mirror images stay exact. Three small procedures convert. `G` takes um to grid units, `U` writes grid units back as um with three decimals for the script, and `R` gives an entry of the rule table in grid units. The rule table is the `rule` array at the top of layout_cells.tcl and holds every dimension in um. Its device figures follow the sky130 Magic generators with nf=1, no guard ring, the gate contact on top only and no dummy poly.

`reset` clears the state, and `newCell` starts a cell. A cell holds three lists: shapes (layer, box and net, drawn by `paint` and `square`), instances (a generator device or another cell, drawn by `place`) and labels (`label`). The first cell made after a reset is the block's top cell (`topCell`), which holds the routing and is written last. Each distinct device shape gets one generator cell from `deviceCell` (keys d00, d01 and so on), and identical units share one `magic::gencell_makecell` call in the script.

The script writer (`script`) writes a header that says the file is generated, three procedures (`rect`, `place` and `pin`) in a namespace that the caller names (`gilbert_layout` for the mixer), the generator devices, and then every cell with the top cell last. Within a cell the instances come first, then the shapes, metals before cuts. Each port gets a pin from its label on the top cell, in port order, and a port without a label is an error. The script ends by saving every cell and loading the top cell.

## Parts

layout.tcl is only a loader. It sources the four shared parts and then each block's floorplan.

| file | what it draws | main procedures |
|---|---|---|
| layout_cells.tcl | rule table, device checks, grid state, shapes, generator devices, vias and tap rings, MIM capacitors | `checkDevices`, `checkMatched`, `units`, `G`/`U`/`R`, `reset`, `newCell`, `topCell`, `paint`, `place`, `label`, `deviceCell`, `via1`, `via2`, `via3`, `tapRing`, `placeCapacitor` |
| layout_arrays.tcl | matched arrays: unit slots, rows with end dummies, centroid patterns, tracks and the array's tap ring | `mosSlot`, `resSlot`, `withDummies`, `centroidRows`, `pairRows`, `blockRows`, `resistorRow`, `packedRows`, `mixedRows`, `arrangeRows`, `buildArray`, `checkTapReach`, `naturalHalf`, `pinOf` |
| layout_routing.tcl | array columns, metal3 verticals, metal4 jogs, the spacing and symmetry checks | `stackColumn`, `placedTracks`, `addVertical`, `addPoint`, `landTracks`, `wire`, `freeJogY`, `matchExtents`, `finishVerticals`, `checkRouting` |
| layout_script.tcl | the Magic script | `script`, `cellScript` |
| layout_gilbert.tcl | the Gilbert mixer's floorplan, in `jarsize::layout::gilbert` | `validate`, `quadRows`, `rowsOf`, `senseRow`, `nestRows`, `shareRows`, `pmosRows`, `plan`, `emit` |

A device entry is a dict with `name`, `model`, `pins`, `w`, `l` and `group`. A device drawn as several units has one entry per unit, named by its base name and a lower-case letter (MR1a, MR1b), and `units` collects them by base name. `checkDevices` takes the floorplan's map of groups to the device kinds each may hold, and `checkMatched` asks every device of a matched group for the same even number of identical units.

The mixer was the first block, so its `validate`, `quadRows`, `rowsOf` and `emit` are imported into `jarsize::layout`, where the sizing (`jarsize::layout::emit`) and the tests call them.

## How a floorplan calls the parts

`jarsize::layout::gilbert::plan` is a sequence of steps. They share one working state, the dict `fp`. A step calls `take` to copy the entries it reads into local variables of the same names, and `keep` to store the ones it makes. A step can therefore be read on its own, and its `take` and `keep` lines say what it needs and what it leaves for later steps.

| step | reads | keeps |
|---|---|---|
| `netPairs`: symmetric net pairs, core pairs from the centre outwards (`corePins`), then the coupling capacitors' plates | devices | pairs |
| `currentPaths`: track and vertical widths of the nets that carry the core's current | pairs | trackWidths, verticalWidths |
| `arrayRows`: the rows of every array, the core as wide as a quad row | devices | rows |
| `coreOffsets`: each core net's vertical as an offset from the axis in grid units, VDD on it and VSS either side, each as wide as its width | devices, rows, pairs, verticalWidths | coreNets, topNets, offsets, reach |
| `columnNets`: nets of each bias column that leave it and need a vertical in its band | devices, rows, coreNets, topNets | bandNets |
| `columnWidths`: half widths of the columns, measured from the axis, the rows of the core arrays that two groups share, joined to the core's width, and the PMOS array's offset | devices, rows, reach, bandNets | rows, coreHalf, rdegHalf, pmosHalf, pmosShift, band, inset, columnEdge, plateGap, biasInner, bandOuter, need |
| `capacitorRows`: one capacitor a row in the order of `capGroups`, each decoupling capacitor beside the row that leaves most room or in a row of its own where that would widen the block, and so the block's width and axis | devices, bandOuter, plateGap, band, need | capRows, centre, width |
| `newCell gilbert_mixer`: the top cell | | |
| `placeArrays`: the core column on the axis with the PMOS array on top at its offset, a bias column either side above the degeneration array | rows, band, coreHalf, rdegHalf, pmosHalf, pmosShift, biasInner, centre, columnEdge, trackWidths, pairs | base, columns, tops |
| `placeCapacitors`: capacitors over the bias columns, with the way each terminal is entered | devices, capRows, band, width, base, tops | capTerms, tops |
| `drawFrame`: the VDD rail in metal4, the block's VSS ring and the supply pins | tops, band, width, centre | railY, height, ringY |
| `placeVerticals`: a vertical for each core net and band net, landed on its tracks | columns, offsets, centre, bandNets, columnEdge, inset, verticalWidths, topNets | members, coreVertical |
| `edgeTerminals`: supplies to the rail and ring, capacitor terminals that face the edge, a VDD plate in a top row up to the rail | members, railY, ringY, capTerms, band, width | |
| `jogJobs`, then `drawJog` for each job: metal4 jogs for capacitor terminals and for nets that join columns | capTerms, members, topNets, base, railY, pairs, centre | jogY, done |
| `portLabels`: a metal3 label at the top of the core vertical of a port that has none yet (IFO) | coreVertical | |
| `matchExtents`, `finishVerticals`, `checkRouting` (shared) | pairs, coreVertical, centre | |

The core column holds, from the bottom up, the degeneration, the RF pair, the quad, the loads, the LO and RF bias resistors and the PMOS array. Some arrays hold two or three groups, each group keeping its own dummies. In the core, `nestRows` puts two pair groups in one row when it fits, one in the middle and the other split about it, so that both pairs stay mirrored about the axis (RC1, then the loads RD1 and RD2, then RC2, and likewise RB1, RL1, RL2, RB2). A nested row can be nested again, and this is how the S2D stage joins the core. Its pair and the D2S pair sit about the RF pair (MO1a, MI1a, the RF pair, MI2a, MO2a), its loads outside the sense strings (RDI1 and RDI2) and its gate resistors outside the RF bias resistors (RGI1 and RGI2). The pairs' row may grow the core up to the degeneration's 56 um, because folding it into more rows would cost far more height. The S2D degeneration (RI1a, RI2a) takes a row of its own at the top of the degeneration array. Elsewhere `shareRows` joins the groups' rows side by side while they fit. The loads share their array with the IF common-mode loop's sense strings (RC1, RC2), which `senseRow` folds into an even number of strips a unit and turns over, so that both ends of every unit land on the tracks below the row, beside the loads' IF ends, and the string's inner nodes (RC1_1) need no vertical. Every extra strip adds a pair of heads, so a folded unit measures more than its netlist value. By the tool's resistor model at tt, a 15 kohm unit (L = 14.11 um) drawn as two strips of 7.06 um gives 15.98 kohm, 6.5 percent over, and the bias resistors, folded the same way, carry the same kind of offset. The LO and RF bias resistors share one array (rbias).

Every PMOS of the block sits in the one n-well array (pmos) at the top of the core: the reference mirror and start-up pull-up, the IF current sources (MP1, MP2, interdigitated about their centre like the RF pair), the loop amplifier's mirror (MA3, MA4) and the D2S mirror (MO3, MO4). The layout check asks for one n-tap ring round every PMOS gate, and the IF sources must sit on the axis to keep IFP and IFN mirror images, so the array is moved along until the sources' centre lies on the axis, and it is made wide enough to span the bias bands. A net that the PMOS array shares only with a bias column (VN, VP, SU, CMD and CMG) is reached by that column's band vertical and gets no core vertical. The loop amplifier's NMOS (array amp) and its reference divider (rcm) sit in the left bias column. The right bias column holds the replica, the dividers for the LO and S2D bias (RV1 to RV4 in one row) and the tails of the S2D and D2S stages (array tails), where `packedRows` splits the 24 S2D tail units around the 13 of the D2S. Their drains (TI, TO) reach the core through a band vertical and a jog.

The array is kept to two rows, so that every row lies next to a side of the ring. `pmosRows` puts the reference mirror, the start-up pull-up and the loop's mirror in the bottom row and the IF sources in the top row, with the D2S mirror split about them as `nestRows` does for the pairs (dummy MO3a MO4a dummy, the sources, dummy MO4b MO3b dummy). The rule behind this is LU.3, which wants every p-diffusion within 15 um of an n-tap cut. The bottom row stands on the drain and source tracks of its devices, seven at the committed sizing, so its diffusion starts 5.4 um above the ring's bottom cuts and its 8 um units end 13.4 um from them. A 10 um unit does not fit there. When the D2S mirror shared the bottom row, its units ended 16.6 um above the bottom cuts, and Magic flagged the top 1.6 um of all six diffusions, dummies included. Above the top row lie only five tracks (the drains of the IF sources and of the mirror, and VDD), and its 10 um units end 14.1 um from the top cuts. The top row may grow past the 56 um that folds the sources, because the array spans the bias bands anyway (75.9 um at the committed sizing). A group that folds into more rows, such as IF sources wider than 56 um, adds a row in the middle, and `checkTapReach` (below) stops the emitter if that row's diffusion is out of reach.

Each capacitor column holds one capacitor a row, from the bottom up CR, CL, CIF, the Miller capacitors CC and the S2D couplings CI, the first of each pair on the left. CR1 and CR2 stay in the bottom row, beside the degeneration array and just below the RF pair's row, because only there do their bottom plates lie over bare field. One row higher, CR2's plate lay over the replica array and RFN took about 9 fF more than RFP. They carry RFP and RFN, which the S2D now drives inside the block, so like the Miller capacitors they turn both plates to the axis. CI1 has its bottom plate on RF, so its strip faces the left edge and RF enters there on a metal4 stub, labelled at the edge. CI2's strip goes to the VSS ring, the mirror image of CI1's. A decoupling capacitor (CB, CBS) goes beside the row that leaves the block narrowest, as long as that does not widen the block. Otherwise it takes a row of its own on top of the column with fewer rows, because a plate beside it would block its top plate's jog to the axis. In the built mixer every place beside a row would widen the block by about 15 um, so CB takes a sixth row on the right and CBS one on the left. IFO, the D2S output, has no capacitor or jog to carry its label, so `portLabels` puts one on metal3 at the top of its core vertical.

At the committed sizing the mixer draws 139.77 x 154.52 um. Against the 128.49 x 131.41 um before the S2D and D2S stages, the core widened by the pairs' row, and the capacitor columns grew by the S2D couplings' row and the decoupling capacitors' rows.

The capacitance on the S2D's outputs was cut by the short tracks and the jog rule described below, with the block's size unchanged. The table gives the extracted capacitance of each net, all pieces summed, after `signoff run signoff/mixer.toml --only drc,lvs,pex`. The first part of each figure is the MIM's own plate-to-plate term, which lies in parallel with CR1 or CR2 and does not load the node (a lone 25.26 um MIM extracts 56.4 fF between its plates, 13.9 fF from its bottom plate and 2.6 fF from its top plate). CI2's bottom plate is VSS, so for GI2 the term is taken as CI1's 56.5 fF.

| net | before (fF) | after (fF) | after, without the plate-to-plate term (fF) |
|---|---|---|---|
| RFP | 116.9 | 104.4 | 41.3 |
| RFN | 119.1 | 103.8 | 40.6 |
| GRF1 | 114.0 | 100.0 | 36.9 |
| GRF2 | 112.2 | 99.2 | 36.0 |
| GI1 | 100.1 | 85.6 | 29.1 |
| GI2 | 98.2 | 85.7 | 29.2 |

The extracted conversion gain at tt went from 4.55 to 5.35 dB (`signoff sim signoff/mixer.toml conv --corner tt`).

No cell is made before `newCell gilbert_mixer`. The earlier steps only size rows and widths, which `arrangeRows` and `naturalHalf` do without making a cell, so the mixer's cell is the first and becomes the top cell. `plan` returns the block's width, height, axis and net pairs.

## Matched arrays

An array is built from unit slots. `mosSlot` takes a transistor unit's drain, gate and source, and `resSlot` a resistor's two ends. A resistor longer than `maxStrip` (30 um unless the caller passes its own fold length) is drawn as equal strips in series, joined by metal1 bridges alternately at the top and the bottom.

`withDummies` puts a dummy copy of the first and last slot at the ends of a row. A transistor dummy carries no current, so it is drawn with the generator's reduced contact cover (`diffcov 20`), and a long device such as a start-up transistor keeps a short dummy. A resistor dummy is a single strip. A metal1 bridge across each dummy joins its terminals, and one drop takes them to the tie net.

The patterns fill the rows.

- `centroidRows` interdigitates a matched pair about a common centroid. It takes the fewest rows, each holding an equal share of the units, whose width fits the width it is given. One row runs ABAB on its left half and the mirror image on its right. An even number of rows alternates ABAB and BABA, and an odd number of rows uses the mirrored pattern in each row, so each row must then hold an even number of units a side. `pairRows` calls it for a pair group.
- `blockRows` places two blocks of two devices each, such as the quad's two pairs that share a source. The first row runs ABBA, the second BAAB, and each block's two devices swap order in the right half, so every device has its centroid at the array centre.
- `resistorRow` puts resistor units in one row. A single-strip unit that continues the previous unit's node is turned over, so series strips meet on one track. A turned-over unit of several strips starts at the bottom and has its bridges the other way up, so a unit of an even number of strips has both ends below the row.
- `packedRows` packs unmatched transistors. The device with the most units is split around the others, devices whose base name matches a pattern go last (the mixer passes `MS*` for its start-up devices), and rows are filled up to a width. `mixedRows` puts transistors in one row and resistors in another.

`buildArray` draws the rows into their own cell. Rows alternate upright and mirrored (Magic's `v` orientation), so neighbouring rows face each other and share one group of metal2 tracks. Group 0 lies below the first row and the last group above the last row. An upright transistor row takes its drains and sources down to the group below and its gates up to the group above. The next row, mirrored, takes its gates down into that same group. Within a group the tie net's track comes last.

A track runs across the whole array, from one side of the ring to the other, unless the floorplan lists its net in `reach` (the seventh element of a `stackColumn` spec) with the xs that its vertical needs. Such a track runs only from its first drop or listed x to its last, plus `trackEnd` at either end. A net whose listed xs mirror those of another net takes in that net's drops mirrored as well, so the tracks of a pair stay mirror images even where a centroid pattern puts their units at different places. The mixer lists the RF pair's gates (GRF1, GRF2) and the S2D's outputs and gates (RFP, RFN, GI1, GI2) with the edges of their core verticals. At 0.2 um from its neighbours a full track of the core (46.4 um) added about 5 fF to each of them, and RDI1's track in the load array now runs 1.8 um instead of 46.4 um.

Two rows that share a group can have metal1 drops at nearly the same x. A drop from the lower row runs up to its track and one from the upper row runs down to its own, so if the lower row's track lies at or beyond the upper row's, the two drops would touch. `arrangeRows` shifts each row against the one below it, in small steps alternately left and right, until no two drops of different nets meet and every two drops of one net onto its track either share their via pad or keep the 0.14 um metal1 space between the pads, and then centres the whole arrangement. It stops with an error if no shift is found.

Every array sits in a closed tap ring. The floorplan names its type and tie net (the mixer uses p+ rings on VSS and one n-tap ring on VDD), and an n-tap ring gets an n-well that grows `wellGrow` beyond it. The tie track runs into the ring and reaches it through a via at one end only, because a second via would close a loop in the extracted network. `tapRing` puts licon cuts at the corners, and along the sides about every `tapPitch` (10 um) for arrays that hold transistors, against latch-up. Arrays of resistors only get the corner cuts. Every cut becomes a node of the extracted resistor network, and continuous cuts made the supply networks too large to simulate.

Magic checks latch-up (LU.2 for n-diffusion, LU.3 for p-diffusion) by growing every tap cut by 15 um from its centre, square and not round, and flags any diffusion left outside. `buildArray` makes the same check on each array it draws with `checkTapReach`. It splits every transistor's diffusion, dummies included, at the edges of the squares of the ring's cuts and stops with an error that names the unit and the first piece out of reach, for example `layout: arr_pmos: dummy has diffusion over 15.000 um from every tap cut of the ring, from 11.970,15.300 to 13.050,16.900`. Only the array's own ring counts, and with cuts at most 10 um apart along each side the reach is set by the distance across the array. In practice a row must lie next to a side of the ring, and its diffusion must end within 15 um of that side's cuts.

`buildArray` returns the cell's outer half width, bottom, top and tracks. Each track carries its role: `serves` if it reaches a device terminal, `ties` if it only ties dummies. `naturalHalf` gives the inner half width that a set of rows needs, so a floorplan can size its columns before it draws anything.

## Wiring for current

A net that carries a branch's current can be drawn wider. `buildArray` takes a dict of track widths by net (the sixth element of a `stackColumn` spec), and a drop onto a track wider than the standard 0.38 um lands through a column of via1 cuts across it. `addVertical` takes a width, and a vertical wider than the standard 0.42 um lands on each track, jog or ring band with a cut array (`viaArea`) as wide as the vertical and as tall as what it meets, and its metal3 reaches over the whole landing. `viaArea` draws one contact area that Magic fills with cuts, and refuses an area with no room for one. A resistor strip at least 2 um wide drops each end at three places across its head. The mixer gives its RF sources, the degeneration's VSS ends and its supply, quad-source and IF verticals these widths (doc/mixer.md, Extraction), and the S2D's outputs (RFP, RFN), sources (SI1, SI2) and tail (TI) 0.8 um verticals on standard tracks.

## Routing

`stackColumn` builds a list of arrays and places them in the top cell from a given y upwards, `arrayGap` apart, with each array's x set by an align command from its outer half width. `placedTracks` then gives their tracks in block coordinates.

A net crosses the arrays on a metal3 vertical. `addVertical` makes one at an x, and `addPoint` adds the heights where it connects: a `track` point gets a via2 down to metal2, a `jog` point a via3 up to metal4, a `ring` point a via2 and a via1 down to metal1 (the mixer's VSS ring), and an `end` point only sets the extent. `landTracks` lands a vertical on every track of its net that serves a terminal. Tie tracks already meet through their array's ring, so the vertical takes one of them only in an array that it reaches no other way. A vertical that misses the x extent of a track it must land on is an error.

Horizontal connections are metal4 jogs drawn with `wire`, which also records them for the symmetry check and for `wireLength`. `freeJogY` finds a jog's height. It starts at a preferred y and steps outward in both directions within a range, and takes the first y at which every box it is given keeps `metalSpace` plus `checkMargin` from the metal4 of other nets. The mixer passes a net's jog together with its partner's mirror image, so that both fit at the same height. A capacitor strip that faces the axis can be entered anywhere along the plate's height, so its jog prefers the y nearest the span that the net's verticals already cover. RFP's jog to CR1 therefore runs along the top of the strip (y 26.7 um), and GI1's to CI1 along the bottom of the plate (y 114.0 um), and neither vertical is drawn longer for its plate. `placeCapacitor` enters a MIM capacitor's plates and metal4 as ghosts, which the checks see but the script does not paint.

A floorplan ends with the same three calls. `matchExtents` gives the two verticals of each net pair the same extent (the lowest and highest point of either), because their tracks and jogs need not end at the same height. `finishVerticals` draws every vertical and records it as a wire. `checkRouting` then stops on a routing conflict, which is metal3 or metal4 of two nets closer than `metalSpace` plus `checkMargin` (0.3 and 0.1 um), or metal3 within `capmKeepout` plus `checkMargin` (1.34 and 0.1 um) of a capacitor's capm, a plate round its own capacitor excepted. It stops as well if the wires of one net of a pair, mirrored about the block's axis, do not coincide exactly with those of the other.

## A new floorplan

tests/cases/pair_block.tcl is a small block drawn from the shared parts alone: a degenerated differential pair, four NMOS units a side in a common-centroid array with end dummies, and their sources on an array of two degeneration strips a side, both arrays in p+ rings on VSS. Its plan, shortened:

```
proc pair_block::plan {devices} {
    variable pairs
    reset
    checkDevices $devices {pair mos deg res}
    checkMatched $devices {pair deg}
    newCell pair_block
    set rows [pairRows $devices pair jarsize::layout::mosSlot [G 40]]
    set strips [pairRows $devices deg jarsize::layout::resSlot [G 40]]
    set half [expr {4 * [R verticalPitch] + [R trackEnd] + [R vertical]}]
    set specs [list [list arr_deg $strips VSS p $half] [list arr_pair $rows VSS p $half]]
    lassign [stackColumn $specs [list apply {{half} {return 0}}] 0] placed top
    set tracks [placedTracks $placed]

    set offsets {VSS 0 S1 -1 S2 1 D1 -2 D2 2 G1 -3 G2 3}
    set ids [dict create]
    foreach {net offset} $offsets {
        set x [expr {$offset * [R verticalPitch]}]
        set id [addVertical $net $x]
        landTracks $id $tracks $net $x
        dict set ids $net $id
    }
    # ... an end point and an m3 label at the top of each port's vertical

    matchExtents $pairs $ids
    finishVerticals
    checkRouting $pairs 0
    return $top
}
```

The block keeps its own namespace with `namespace path ::jarsize::layout`, its ports and its net pairs. Its `emit` calls `plan` and writes `script` with its own prefix (`pair_layout`).

tests/layout_parts.test proves it through Magic. In a child tclsh, so that a copy of the package loads alone, it draws the block, has Magic source the script and write GDS, and runs jarsize/layout_check.py on it, which must end on `layout check PASS`. It also asks the script for exactly the cells arr_deg, arr_pair and pair_block, five pins and no mention of `gilbert`, and checks the pair's row order (`dummy M1a M2a M1b M2b M2d M1d M2c M1c dummy`). Finally it draws the block again with a copy of the package patched by tests/faults/array_without_ring.patch, which leaves out the array's tap ring, and the check must fail with `no closed p+ tap ring`. Since `buildArray` checks the reach of the ring's cuts, that copy now stops before Magic runs, with an error on arr_pair, so the case is listed in tests/misses.txt.

## Rules for a new floorplan

- The shared files name no block's groups. Group names, net pairs, column orders and widths belong in the block's own file and namespace, and reach the shared procedures as arguments.
- Every procedure stays under about 100 lines. A long floorplan is split into steps that share their state the way `take` and `keep` do in the mixer.
- The first cell after `reset` is the top cell, so a plan makes its top cell before any array.
- A change to the shared parts must leave the mixer's emitted views byte-identical. Run `make emit`, which reads the tables already in build/gmid, and then `git diff --exit-code design/`.
