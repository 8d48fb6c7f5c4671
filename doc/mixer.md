# Gilbert mixer

The mixer is a double-balanced Gilbert cell on SKY130 at 1.8 V. This first cut holds the core of the block: a tail-less, degenerated RF pair, a switching LO quad, res_high_po loads, MIM capacitors that place the IF pole, and a constant-gm bias with a start-up circuit and a replica that biases the RF gates. The S2D input stage and the D2S output stage come later, so the RF input is the differential port pair RFP/RFN for now.

Everything here is emitted by `jarsize::mixer gilbert -rf 900e6 -lo 880e6 -vdd 1.8 -gain 8 -iip3 2` (`make emit`): the netlist design/gilbert_mixer/gilbert_mixer.spice and the Magic script design/gilbert_mixer/gilbert_mixer_layout.tcl.

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 1.8 V nominal (1.71 V to 1.89 V) |
| VSS | supply | ground and substrate |
| RFP, RFN | input | differential RF, MIM coupled to the RF gates (until the S2D stage exists) |
| LOP, LON | input | differential LO, MIM coupled, biased on chip |
| IFP, IFN | output | differential IF, where the specification's rows are measured |

## Cells as built

| group | devices | size |
|---|---|---|
| RF pair | MR1a-l, MR2a-l | 12 units of nfet_01v8 W=5 L=0.15 a side (60 um) |
| degeneration | RS1a-f, RS2a-f | 6 strips of res_high_po_5p73 L=0.51 in parallel a side |
| LO quad | MQ1-MQ4, units a-f | 6 units of W=5 L=0.15 a device (30 um) |
| loads | RD1, RD2 | res_high_po_1p41 L=2.23 to VDD |
| IF pole | CIF1a-b, CIF2a-b | two cap_mim_m3_1 plates of 26.62 um a node |
| RF coupling and bias | CR1, CR2, RB1, RB2 | cap_mim_m3_1 25.13 um, bottom plate on the port; res_high_po_0p35 L=10.09 from VBRF |
| LO coupling and bias | CL1, CL2, RL1, RL2 | cap_mim_m3_1 19.24 um, bottom plate on the port; res_high_po_0p35 L=10.09 from VBLO |
| LO bias divider | RV1a-b, RV2a-c | res_high_po_0p35 strips, 15.9 k over 44.1 k |
| constant-gm reference | MB1, MB2a-d, RREF, MB3, MB4 | nfet W=4 L=1 (1:4), res_high_po_0p69 L=7.32, pfet W=8 L=1 |
| start-up | MS1, MS2, MS3 | MS3 is a weak pull-up (pfet W=0.42 L=8), MS2 pulls its node down once the reference runs, MS1 kicks VP while it does not |
| replica | MB5a-d, MREP, RREPa-b, CB | 4 pfet units mirror 96 uA into one RF unit and two degeneration strips in series |
| IF common-mode loop (placeholder sizes) | MP1a-d, MP2a-d, MA1-MA5, RC1a-b, RC2a-b, RM1a-c, RM2a-d, CC | pfet W=5 L=0.5 current sources on IFP and IFN, nfet pair and pfet mirror W=4 L=1 with an nref tail, res_high_po_0p35 sense strings of 30 k a side to CMS, a 40 k over 60 k divider for CMR, cap_mim_m3_1 20 um from CMG to VDD |

The replica is one RF unit with two strips in series, and each RF device is 12 units over 6 parallel strips, so the replica carries exactly 1/12 of a device's current at the same gate voltage. The RF units sit at a lower VDS than the diode-connected replica, and at L = 0.15 um channel-length modulation is strong, so each RF device carries less than 12 times the replica's current. The sizing reads this from the tables.

## How the tool sizes it

The sizing follows the resistive approach of the reference thesis (CMOS Mixer Circuit for Frequency Conversion in 0.5 um Technology, appendix C, section II): the node voltages and the branch current are fixed at ss_hot, the corner with the least headroom, and each element's drop follows from them. Every device figure comes from the gm/ID tables (doc/gmid.md) at the locked corners' process and temperature.

1. RF pair. A square-law fit of the kit's nfet_01v8 at an overdrive of 0.2 V gives the first width and the inversion level, gm/ID = 2/0.2 V. The table's device at that gm/ID (L = 0.15, VDS = 0.4 V) then sets the width, rounded up to an even number of 5 um units for the common-centroid pattern.
2. Degeneration. Rs is stepped up in steps of 0.05 in gm Rs until the predicted IIP3 meets what the target needs at every corner (below). gm Rs is never allowed under 0.2, so the RF current stays a ratio of the reference current and the degeneration fault has something to remove. Rs is drawn as an even number of 5.73 um strips in parallel, each at least 0.5 um long, and the unit count is rounded up to a multiple of the strip count.
3. Current. The replica's pfet mirror sets the RF current in steps of one reference current a unit. The reference current (20 to 30 uA) closes the gap, and RREF is solved for it at tt from the tables.
4. Quad. Each quad device carries half the RF current at the same gm/ID as the RF device.
5. Stack at ss_hot. The RF device gets V* plus 0.1 V plus 50 mV, with V* = 2/(gm/ID), which sets the quad's source and so the LO bias from its res_high_po divider. The quad gets its V* plus 0.1 V plus the IF swing at -10 dBm, which sets the load drop and the load resistor (rounded down).
6. IF pole. The IF capacitors place the pole at 180 MHz at tt. The tool checks at every corner that the pole stays above 110 MHz and takes at least 6 dB off the f_lo line.
7. Checks. At each locked corner it predicts the currents, the stack, the gain, IIP3 and P1dB, and refuses a point that leaves a device out of saturation, gives an RF gate less than it needs, starves the quad (less than 1.3 times the signal peak at -10 dBm), or draws more than 3.9 mA. The planned S2D and D2S current (0.95 mA, 10 percent more at the extremes) is counted in that limit until those stages exist. It searches the RF current up to the 1.0 mA a device that the current plan gives the core. Of the points that meet the IIP3 need it keeps the least current whose worst-corner gain meets the core's goal (the target less the planned 5 dB S2D, plus 1 dB), or else the most worst-corner gain.

The prediction solves each corner from the tables rather than from fitted constants:

- The constant-gm reference is the current at which MB2, with its gate at MB1's diode voltage and its source on RREF, carries the current of its legs. The replica's gate follows from the pfet mirror and the replica's own diode and strips.
- The RF device and the quad are solved together: the quad pair must carry the RF current, and the quad's source sets the RF device's VDS. The quad's source is taken at the LO zero crossing for the saturation checks, and as its mean over the LO period (the gates at the bias plus and minus the LO, at four phases a quarter period) for the RF device's DC current.
- Gain is (2/pi) Gm R_out times the RF coupling divider, with 1.5 dB lost to the sine LO. Gm is the degenerated device's small-signal b1 below, and R_out is R_D, half the 1 kohm load and the output resistance of the quad device at an LO peak, cascoded by the degenerated RF device.
- IIP3 comes from ID(VGS) of one degenerated device. A quintic fit through the table's VGS points within 150 mV of the bias gives a1, a2 and a3 (linear interpolation has no curvature), and the body effect adds to the feedback. With T = a1 Rs, the degenerated device has b1 = a1/(1 + T) and b3 = (a3 (1 + T) - 2 a2^2 Rs)/(1 + T)^5. Each device sees half the differential input, so the intercept at the pins is 2 sqrt(4/3 |b1/b3|) over the coupling divider.
- P1dB is the lower of IIP3 less 9.64 dB and the input at which the RF signal current reaches the quad pair's DC current.

The IIP3 that the core needs follows from the chain: with the planned S2D stage of 5 dB and its own IIP3 6 dB above the target, 1/A^2 = 1/A_s2d^2 + G_s2d^2/A_core^2 asks the core for 8.26 dBm at its input for the +2 dBm target.

Predicted by the tool at each locked corner (core alone, `make emit` at commit 769164f):

| corner | VDD (V) | RF device (mA) | block plus reserve (mA) | VDS RF (V) | VDS quad (V) | gain (dB) | IIP3 (dBm) | P1dB (dBm) | IF pole (MHz) | quad DC over signal peak |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.800 | 0.996 | 3.115 | 0.441 | 0.480 | 3.31 | 12.79 | -3.14 | 180 | 2.20 |
| ss_hot | 1.710 | 1.047 | 3.310 | 0.353 | 0.296 | 2.64 | 13.18 | -1.71 | 156 | 2.60 |
| ff_cold | 1.890 | 1.050 | 3.325 | 0.552 | 0.536 | 4.15 | 11.26 | -4.29 | 220 | 1.93 |

The IIP3 prediction holds the RF device's own distortion only. The quad near the edge of triode at ss_hot, which the first cut's two-tone runs showed costing 5 to 7 dB there, is not in it, and the prediction test compares at tt only (see Prediction against simulation).

## Start-up and the corner crossings

The reference was first drawn with the start-up device MS1 sinking VP into VN. The op bench at the two crossings showed that this holds the reference off at ss, -40 C and 1.71 V. MS1 tied VP and VN together, VN settled at 0.60 V, below MS2's threshold in the cold, so MS2 never released MS1, and the two diodes sat in series across VDD in weak inversion. The block drew 0.03 mA and the reference 0.92 uA. MS1 now sinks VP to ground. The startup bench at the locked corners did not see the fault, because there VN reaches MS2's threshold.

`tests/startup_crossing.test` runs the startup bench on the schematic at both crossings and asks for at least 12 uA, half the nominal reference. The fault `startup_into_vn` puts MS1 back into VN and must make that test fail.

Op bench at the crossings, schematic netlist, commit ae16411, `make crossings` on 2026-12-24 (ss with high and ff with low passives, as in their locked corners):

| crossing | idd (mA) | RF gate MR1/MR2 (V) | RF device MR1/MR2 (mA) | reference (uA) | replica (uA) | quad source QS1 (V) | IFP (V) |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | 1.349 | 0.862 / 0.862 | 0.612 / 0.612 | 16.2 | 63.9 | 0.401 | 1.079 |
| ff, 125 C, 1.71 V | 2.733 | 0.823 / 0.823 | 1.240 / 1.240 | 37.2 | 147.1 | 0.389 | 0.662 |

On the RC-extracted netlist of the CI run at commit 9a7c568 (`tclsh benches/crossings.tcl locked NETLIST`), where the per-device RF current is not trustworthy (see Extraction) and the core current is taken from the loads:

| crossing | idd (mA) | RF gates (V) | core current from the loads (mA) | reference (uA) | replica (uA) | QS1 (V) | IFP (V) |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | 1.215 | 0.873 | 1.082 | 16.0 | 63.7 | 0.401 | 1.114 |
| ff, 125 C, 1.71 V | 2.427 | 0.848 | 2.152 | 36.5 | 143.9 | 0.400 | 0.724 |

Before the fix, the ss crossing gave 0.030 mA, RF gates at 0.271 V and 8.5 nA in each RF device. The ff crossing did not change. The constant-gm current moves with mobility and the resistor corner, so the reference runs from 16 uA in the cold slow case to 37 uA in the hot fast one. At the ss crossing the quad's gate-source bias is only 0.76 V, close to its threshold in the cold. The conv and isolation benches have not run at the crossings yet.

These crossing figures are of the first cut. The crossings have not been run again on the gm/ID-sized mixer.

The startup bench holds the reference to its range after a 10 ms VDD ramp and after a start from a forced zero-current state, with the LO off, at every corner. A slow ramp alone proves little. With MS1 removed from a copy of the schematic (commit 209a048), the ramp still started the reference at tt (24.3 uA) and ss_hot (24.7 uA) but not at ff_cold (10.6 pA), and the forced start stayed under 0.2 nA at all three corners.

## Stages still to come

The S2D stage will take the single-ended RF port, and the D2S stage will drive IFO from IFP and IFN. IFO is a test output for a high-impedance probe, AC-coupled, of 1 Mohm and 10 pF. A 50 ohm analyser is not a load it is meant for, because its 0.35 mA tail could give at most 17.5 mV peak into 50 ohm. At ss_hot the IF nodes sit near 0.8 V, which leaves the D2S pair's tail little headroom, so the D2S comes with an ifo bench that reads its gain from IFP/IFN and its swing at all three corners after extraction.

The noise bench will use a frozen-LO model. With the LO frozen the circuit does not convert, so a .noise run at the 20 MHz IF would see the RF gate bias resistors at 20 MHz, where each looks like 3.9 kohm at the gate instead of 3 ohm at 900 MHz, and report a noise figure above 16 dB. The model therefore takes the noise of the stages before the quad at 860 and 900 MHz, as current into the quad weighted by the LO phases, and only the quad and load noise at 20 MHz.

## Isolation against the hand formula

`tests/isolation_hand.test` plants 5 mV between the RF gates of a copy of the schematic, removes the IF capacitors and runs the isolation bench at tt. On the gm/ID-sized mixer the bench reads 31.09 dB (a 16.7 mV line at f_lo) and 20 log(v_lo,diff / ((2/pi) Gm x 5 mV x R_out)) gives 31.83 dB, with Gm = 9.70 mS from the bench's own operating point and R_out = 498 ohm, the differential output resistance of R_D (792 ohm), r_o (1.32 kohm) and the 1 kohm load. The bound is 1 dB. The first version of the test took R_out per node, half the differential value, and read 6.8 dB apart. The formula's R_out was corrected and the bound stayed at 1 dB.

## Extraction

Commits d259e09 and 102fb51 named in this document were made on 2026-12-25 and are not in the repository's history, which was rebuilt that day from the working tree (Run times, section Commit names); their figures stand as those runs gave them.

The cell is signed off with parasitics = "rc". Magic's resistance extraction runs on the whole cell and gives about 1370 resistors and 560 capacitors of wiring.

### Wiring that carries the core current

Each side's degeneration is about 20 ohm, so every ohm of wiring in series with it costs about 0.1 dB of gain at tt. The RF sources are therefore the path that the floorplan draws widest:

| net | tracks | vertical | landings |
|---|---|---|---|
| SR1, SR2 | 1.0 um in the RF pair array, 1.6 um in the degeneration array | 1.2 um | via2 arrays as wide as the vertical and as tall as the track, via1 columns across each wide track at every drop, three drops across each end of a 5.73 um strip |
| degeneration VSS ends | 1.0 um | VSS verticals 1.0 um | as above, and via1 and via2 arrays on the block's VSS ring |
| QS1, QS2, IFP, IFN | 0.38 um | 0.8 um | two via2 cuts at each track |
| VDD | 0.38 um | 1.0 um | via2 cuts at each track, via3 arrays on the rail |

Widening the QS, IF and VDD tracks to 0.8 um as well gained less than 0.03 dB and made the block 125 um tall, over the 120 um stretch row, so they stay at the standard width. Straps between the RF pair and the degeneration outside the centre bundle were tried too, but the RF pair array is only about 21 um wide and no strap fits beside the bundle. The degeneration strips' VSS ends reach the block's ring through their own 1.0 um tracks and the two centre VSS verticals, not each straight down, since the VSS wiring that we draw costs 0.06 dB (table below).

The coupling capacitors have their bottom plate (metal3) on the port and their top plate on the gate, and the strip that reaches the bottom plate faces the block's edge, where the port's pin is. The bottom plate's capacitance to the substrate, about 27 fF on each RF gate before, then loads the 50 ohm source instead of the gate's coupling divider. Deleting that capacitance from the extracted netlist of commit 102fb51 gave +0.16 dB at tt, and turning the plates over gave 1.94 dB against 1.82 dB (conv at tt with ngspice outside signoff, on each layout's extracted netlist, 2026-12-25).

### Loss table

`tclsh benches/wiring_loss.tcl NETLIST` takes an RC-extracted netlist from a signoff run, sets the wiring resistors of one set at a time to 1 mohm and runs the conv bench at tt on each copy (`WIRING_JOBS` runs at once). A case names nets and shorts every wiring resistor on them. `NETS:drawn` shorts only those that touch no device terminal, which is the wiring that we draw. `terminals` shorts the links under 1 kohm that join a device terminal to the rest of its net. These are the extraction's unit-terminal resistance (about 98 ohm on each source and drain of a W=5 unit, the tool row jarsize:extraction) and the res_high_po heads, about 9 ohm a strip end, which the kit's resistor model already holds in its head resistance. Magic's network also joins terminals to each other through kilohms to gigohms, so the cases overlap and do not add up.

Conv gain at tt, in dB, with the change against no shorting:

| case | before: gain (idd mA) | change | after: gain (idd mA) | change |
|---|---|---|---|---|
| none | 0.91 (1.860) | +0.00 | 1.82 (2.056) | +0.00 |
| SR1,SR2 | 2.69 (2.126) | +1.78 | 2.91 (2.245) | +1.09 |
| SR1,SR2:drawn | 1.61 (1.961) | +0.71 | 1.98 (2.083) | +0.16 |
| QS1,QS2 | 1.19 (1.879) | +0.28 | 2.13 (2.078) | +0.31 |
| QS1,QS2:drawn | 0.94 (1.864) | +0.04 | 1.85 (2.059) | +0.03 |
| IFP,IFN | 0.91 (1.862) | +0.00 | 1.82 (2.058) | +0.00 |
| IFP,IFN:drawn | 0.96 (1.860) | +0.06 | 1.87 (2.056) | +0.04 |
| VSS | 1.15 (1.975) | +0.24 | 1.88 (2.088) | +0.05 |
| VSS:drawn | 1.09 (1.979) | +0.18 | 1.88 (2.101) | +0.06 |
| VDD | 0.87 (1.864) | -0.04 | 1.78 (2.060) | -0.04 |
| VDD:drawn | 0.92 (1.862) | +0.01 | 1.82 (2.057) | +0.00 |
| all | 3.06 (2.120) | +2.16 | 3.04 (2.119) | +1.22 |
| all:drawn | 1.91 (2.099) | +1.01 | 2.11 (2.127) | +0.29 |
| terminals | 2.59 (2.065) | +1.69 | 3.08 (2.139) | +1.26 |

Before is the netlist of the clean-clone CI run of commit d259e09 and after the netlist of the wider wiring of commit 102fb51, before the coupling capacitors were turned over (signoff `--only drc,lvs,pex`, 2026-12-25). Both tables come from `benches/wiring_loss.tcl` runs on 2026-12-25.

The drawn wiring of every net now costs at most 0.16 dB (SR1/SR2), within the 0.2 dB aim, where the RF sources alone cost 0.71 dB before. The block's extracted gain at tt rose from 0.91 to 1.82 dB with the wiring, and to 1.94 dB with the coupling capacitors turned over. The schematic gives 3.54 dB, so the extracted gain is still 1.60 dB under it, against an aim of 1.5 dB. With every wiring resistor shorted the netlist gives 3.04 dB, so about 0.5 dB is the wiring's capacitance, mostly on the RF gates (27 fF to VSS and 7 fF between GRF1 and GRF2) and the quad's sources. The terminal links take 1.26 dB. The miss stands in signoff/pending (jarsize:wiring:gain_gap) with this split.

### RF device current

On the RC netlist SR1 and SR2 are one RF unit's source terminal, behind that unit's own terminal resistance, so the op bench no longer reports a current for each RF device. The loads feed only the quad, and the quad only the RF pair, so `i_loads_ma` carries the RF pair's current on either netlist. On the schematic at tt half of it (0.9769 mA) equals the former per-device figure from the SR1 probe to 0.01 percent. On the RC netlist it reads 0.9345 mA, 4.3 percent lower, and 0.9725 mA (0.45 percent lower) once every wiring resistor is shorted, so the RC netlist's wiring does lower the current. That is more than the 2 percent that a per-device figure was held to, so none is reported, and `i_loads_ma` gives the core current (op runs with ngspice outside signoff, 2026-12-25).

## Two-tone bench

benches/twotone.sp drives one mixer with two tones of equal power at f_rf and f_rf2 (900 and 901 MHz) through the 50 ohm source and the ideal balun of the conv bench, with the LO at 880 MHz. The tones start at -35 dBm a tone, settle for 200 ns and are measured over 1 us, then ramp to -30 dBm over 10 ns, settle again and are measured over a second 1 us window. Every tone is a multiple of the 1 MHz bin, so single-bin DFT integrals (.meas integ of v times cos and sin over each window) give the pin amplitude of both tones and the IF amplitude at 19, 20, 21 and 22 MHz. The step is 20 ps.

The post script, benches/twotone_post.tcl, reads these from the run's log, converts them to dBm at 50 ohm (the pin at the measured amplitude of each tone, the differential IF output likewise, so OIP3 less IIP3 is the voltage conversion gain), and takes at each level the mean pin power, the weaker fundamental and the stronger IM3 sideband. It passes them to `jarsize::ip3`, which reports the lowest per-level intercept and refuses the data unless the fitted slopes lie within 0.8 to 1.2 and 2.6 to 3.4. A missing, repeated or garbled tone line, an ngspice error or a refusal leaves no figure, so the row fails.

The settle and the step were chosen by measurement (one-mixer deck, 2026-12-25, first-cut netlist). On the schematic at ss_hot IIP3 moved 0.36 dB from 100 to 200 ns of settle and not at all from 200 to 400 ns. On the extracted netlist at tt 20 ps and 10 ps gave 9.785 and 9.871 dBm, 0.086 dB apart. A first form with one mixer at each level in the same deck ran 6.7 times slower with KLU on the extracted netlist and read the -35 dBm level 0.8 dB low, so the deck steps the level in time instead.

`tests/twotone.test` runs the deck on an ideal stand-in (tests/cases/ideal_mixer.spice) whose IF output is (k1 v + k3 v^3) times the normalized LO, with k1 = 4 and k3 = -16/3. Two tones of amplitude a give a fundamental of (k1 a + 9/4 k3 a^3)/2 and an IM3 of (3/4) |k3| a^3/2, so IIP3 is sqrt(4 k1/(3 |k3|)) = 1 V peak, +10 dBm, and OIP3 less IIP3 is 20 log(k1/2) = 6.02 dB. The deck and post script give both within 0.1 dB. Each IM3 tone on its own reads up to 0.17 dB off its hand value at the 20 ps step, which is a listed miss (signoff/pending, jarsize:twotone:ideal_tones).

## Prediction against simulation

`tests/predict.test` sizes the mixer, and the bare core at 0.7 and 1.0 mA with gm Rs of 0.2 and 0.6, and runs the conv and twotone benches on each schematic at tt. The aims are 1.5 dB for gain, 3 dB for IIP3 and for the sum, and 10 percent for the supply current. From its run on 2026-12-25 on the gm/ID-sized mixer:

| case | gain predicted (dB) | gain simulated (dB) | IIP3 predicted (dBm) | IIP3 simulated (dBm) | sum predicted | sum simulated | current predicted (mA) | current simulated (mA) |
|---|---|---|---|---|---|---|---|---|
| sized mixer | 3.31 | 3.54 | 12.79 | 9.73 | 16.10 | 13.27 | 2.165 | 2.128 |
| core, 0.7 mA, gm Rs 0.2 | 0.83 | 1.22 | 12.75 | 9.91 | 13.58 | 11.12 | 1.372 | 1.363 |
| core, 0.7 mA, gm Rs 0.6 | -2.52 | -2.12 | 13.34 | 12.60 | 10.83 | 10.48 | 1.456 | 1.443 |
| core, 1.0 mA, gm Rs 0.2 | 3.09 | 3.38 | 12.95 | 9.85 | 16.04 | 13.22 | 1.893 | 1.855 |
| core, 1.0 mA, gm Rs 0.6 | -0.04 | 0.29 | 13.08 | 12.19 | 13.03 | 12.48 | 1.974 | 1.950 |

Gain and current come within 0.4 dB and 2 percent. The predicted IIP3 is 0.7 to 0.9 dB high with gm Rs of 0.6 but about 3 dB high with 0.2, where the sized mixer and the 1.0 mA core miss the 3 dB aim by 0.06 and 0.10 dB. The simulated IIP3 barely moves between 0.7 and 1.0 mA at gm Rs 0.2 (9.91 and 9.85 dBm), which points at a second source of third-order distortion besides the RF device, most likely the quad, that the prediction leaves out. Both misses stay listed (tests/misses.txt and signoff/pending, jarsize:predict:iip3).

## Sign-off figures

From `signoff run signoff/mixer.toml` on the mixer with the wider core wiring and the coupling capacitors turned over, 2026-12-25 (signoff 1.6c, RC-extracted netlist, the corners of the specification, run in the working tree before the commit that brought them):

| row | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| conversion_gain (dB) | at least 6 | 1.94 | 1.21 | 2.34 | missed, pending |
| iip3 (dBm) | at least 0 | 9.57 | 7.25 | 8.48 | met |
| supply_current (mA) | at most 4 | 2.06 | 2.14 | 2.11 | met |
| lo_if_isolation (dB), worst of 30 samples | at least 35 | | | 45.43 (sample 2) | met |
| input_p1db, if_bandwidth | | | | | no bench yet, pending |
| noise_figure_dsb (stretch) | at most 14 | | | | no bench yet |
| width and height (stretch) | at most 120 um | 113.83 x 116.34 um | | | met |
| reference after a 10 ms ramp (uA), goal 12 to 37 | | 23.51 | | | met, 23.51 to 23.98 over the corners |
| reference after a forced zero start (uA), goal 12 to 37 | | 23.10 | | | met, 23.10 to 24.23 over the corners |

The op bench on the same run:

| corner | idd (mA) | RF gates (V) | core current from the loads (mA) | reference (uA) | replica (uA) | QS1 (V) | IFP (V) |
|---|---|---|---|---|---|---|---|
| tt | 2.056 | 0.847 | 1.871 | 23.5 | 96.1 | 0.540 | 1.011 |
| ss_hot | 2.143 | 0.863 | 1.962 | 24.0 | 97.3 | 0.449 | 0.746 |
| ff_cold | 2.110 | 0.796 | 1.912 | 23.7 | 97.7 | 0.646 | 1.199 |

Against the sign-off of commit d259e09 (0.91 / 0.46 / 1.32 dB, 10.04 / 9.13 / 8.98 dBm, 1.86 / 1.95 / 1.89 mA, 110.35 x 110.66 um) the wider wiring and the turned capacitors gave back 0.75 to 1.0 dB of gain and 0.2 mA of current, because less of the RF current's path is in series with the degeneration. The IIP3 fell by 0.5 to 1.9 dB, most at ss_hot, where the larger current leaves the quad less VDS (IFP 0.75 V against 0.83 V). The core's gain-plus-IIP3 sum is 11.51 at tt and 8.45 at ss_hot, 3.1 dB apart, where it was 1.4 dB apart before; the IF common-mode loop that the architecture plans is aimed at that corner. The gain row is far from its limit because there is no S2D stage yet.

DRC and LVS are clean and the cell is 13243 um2. The planted faults were last judged by a full sign-off on commit 102fb51, before the capacitors were turned over: the two layout faults fail LVS, the start-up fault fails its test, and the IP3 routine dividing by 3 fails both its unit test and the iip3 row. Two faults meet the rows they were planted for and stand in signoff/pending with their figures from that run: the quad device at half width meets the isolation row (worst 38.65 dB, ff_cold sample 5, against 35), as design review DR7 expected, and the degeneration at a quarter meets the iip3 row (8.02, 2.57 and 7.56 dBm at tt, ss_hot and ff_cold).
