# Gilbert mixer

The mixer is a double-balanced Gilbert cell on SKY130 at 1.8 V. The block as built holds its core: a tail-less, degenerated RF pair, a switching LO quad, res_high_po loads with PMOS current sources beside them that an IF common-mode loop sets, MIM capacitors that place the IF pole, and a constant-gm bias with a start-up circuit and a replica that biases the RF gates. In front of the core sits the S2D input stage, which takes the single-ended RF port, and beside the IF nodes the D2S output stage, which drives IFO (see S2D and D2S stages). Both are sized by the tool and drawn by the layout emitter. After extraction the S2D gives the chain about 3 dB, against 4 dB on the schematic, and it took four attempts to get there (After extraction, below).

Everything here is emitted by `jarsize::mixer gilbert -rf 900e6 -lo 880e6 -vdd 1.8 -gain 8 -iip3 2` (`make emit`): the netlist design/gilbert_mixer/gilbert_mixer.spice and the Magic script design/gilbert_mixer/gilbert_mixer_layout.tcl.

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 1.8 V nominal (1.71 V to 1.89 V) |
| VSS | supply | ground and substrate |
| RF | input | single-ended RF, MIM coupled to the S2D's gate |
| LOP, LON | input | differential LO, MIM coupled, biased on chip |
| IFP, IFN | output | differential IF, where the specification's rows are measured |
| IFO | output | single-ended IF from the D2S stage, for a high-impedance probe |

## Cells as built

| group | devices | size |
|---|---|---|
| RF pair | MR1a-l, MR2a-l | 12 units of nfet_01v8 W=5 L=0.15 a side (60 um) |
| degeneration | RS1a-f, RS2a-f | 6 strips of res_high_po_5p73 L=0.58 in parallel a side |
| LO quad | MQ1-MQ4, units a-l | 12 units of W=5 L=0.15 a device (60 um) |
| loads | RD1, RD2 | res_high_po_1p41 L=6.38 to VDD |
| IF sources | MP1a-p, MP2a-p | 16 units of pfet_01v8 W=10 L=0.5 a side, from VDD into IFP and IFN, gates on CMG |
| CM amplifier | MA1, MA2, MA3, MA4, MA5 | nfet W=4 L=1 input pair (CMS against CMR), pfet W=4 L=1 mirror, tail MA5 a copy of MB1 |
| CM sense | RC1a-b, RC2a-b | res_high_po_0p35, 30 k a side from IFP and IFN to CMS |
| CM reference divider | RM1a-c, RM2a-d | res_high_po_0p35, 36 k over 54 k, so CMR is 0.6 VDD |
| Miller capacitors | CC1, CC2 | cap_mim_m3_1 24.01 um from CMG to IFP and to IFN |
| IF pole | CIF1, CIF2 | one cap_mim_m3_1 plate of 21.63 um a node |
| RF coupling and bias | CR1, CR2, RB1, RB2 | cap_mim_m3_1 25.26 um, bottom plate on the port; res_high_po_0p35 L=10.09 from VBRF |
| LO coupling and bias | CL1, CL2, RL1, RL2 | cap_mim_m3_1 27.05 um, bottom plate on the port; res_high_po_0p35 L=10.09 from VBLO |
| LO bias divider | RV1a-b, RV2a-c | res_high_po_0p35 strips, 17.3 k over 42.7 k |
| constant-gm reference | MB1, MB2a-d, RREF, MB3, MB4 | nfet W=4 L=1 (1:4), res_high_po_0p69 L=6.54, pfet W=8 L=1 |
| start-up | MS1, MS2, MS3 | MS3 is a weak pull-up (pfet W=0.42 L=8), MS2 pulls its node down once the reference runs, MS1 kicks VP while it does not |
| replica | MB5a-d, MREP, RREPa-b, CB | 4 pfet units mirror about 112 uA into one RF unit and two degeneration strips in series |

The replica is one RF unit with two strips in series, and each RF device is 12 units over 6 parallel strips, so the replica carries exactly 1/12 of a device's current at the same gate voltage. The RF units sit at a lower VDS than the diode-connected replica, and at L = 0.15 um channel-length modulation is strong, so each RF device carries less than 12 times the replica's current. The sizing reads this from the tables.

## How the tool sizes it

The sizing follows the resistive approach of the reference thesis (CMOS Mixer Circuit for Frequency Conversion in 0.5 um Technology, appendix C, section II): the node voltages and the branch current are fixed at ss_hot, the corner with the least headroom, and each element's drop follows from them. Every device figure comes from the gm/ID tables (doc/gmid.md) at the locked corners' process and temperature.

1. RF pair. A square-law fit of the kit's nfet_01v8 at an overdrive of 0.25 V gives the first width and the inversion level, gm/ID = 2/0.25 V. The table's device at that gm/ID (L = 0.15, VDS = 0.4 V) then sets the width, rounded up to an even number of 5 um units for the common-centroid pattern.
2. Degeneration. Rs is stepped up in steps of 0.05 in gm Rs until the predicted IIP3 meets what the target needs at every corner (below). gm Rs is never allowed under 0.2, so the RF current stays a ratio of the reference current and the degeneration fault has something to remove. Rs is drawn as an even number of 5.73 um strips in parallel, each at least 0.5 um long, and the unit count is rounded up to a multiple of the strip count.
3. Current. The replica's pfet mirror sets the RF current in steps of one reference current a unit. The reference current (20 to 30 uA) closes the gap, and RREF is solved for it at tt from the tables.
4. Quad. Each quad device carries half the RF current at its own overdrive of 0.15 V. A quad at the RF device's 0.25 V switched less fully on the 0.3 V LO: on the schematic at tt the conv gain was 5.25 dB with 4 units a device, 5.73 dB with 6 (0.20 V) and 6.19 dB with 14 (0.15 V), at the same RF current, on the sizing of commit a0adb2b. The committed sizing has 12 units a device.
5. Stack and loads. At ss_hot the RF device gets V* plus rf_margin (0.1 V) plus 50 mV, with V* = 2/(gm/ID), which sets the quad's source and so the LO bias from its res_high_po divider. The IF common-mode loop holds the IF nodes at 0.6 VDD, so the loads no longer set the headroom. Each load is sized to carry 35 percent of the RF current at tt (rounded down), and the PMOS sources carry the rest.
6. IF common-mode loop. The sources are sized at gm/ID = 7 at L = 0.5 for their current at tt. The Miller capacitors from CMG to each IF node are set for a loop unity-gain frequency of 10 MHz at tt from the amplifier's gm, and they count in the IF pole. The sense strings are 30 k a side and the reference divider draws 20 uA.
7. IF pole. The IF capacitors, with the Miller capacitors and the drains, place the pole at 180 MHz at tt. The tool checks at every corner that the pole stays above 110 MHz and takes at least 6 dB off the f_lo line.
8. Checks. At each locked corner it predicts the currents, the stack, the loop, the gain, IIP3 and P1dB, and refuses a point that leaves the quad, the RF device, the IF sources or the amplifier's input pair too little margin over VDSAT, leaves the sources no current, gives the loop under 65 degrees of phase margin, gives an RF gate less than it needs, starves the quad (less than 1.3 times the signal peak at -10 dBm or at the two-tone peak), or draws more than 3.9 mA. The signal peaks and the IF swing are taken through the S2D's predicted gain at that corner and the core's, because the RF pair sees the pin amplitude after the S2D. The margin is VDS - VDSAT, held to quad_margin for the quad at the trough of the IF swing and to rf_margin for the RF device (both 0.1 V until simulation sets them). The tables hold no VDSAT, so it is taken as 2/(gm/ID). The report prints the IF common mode and each device's VDS, VDSAT and margin at every corner. The S2D and D2S currents, and the S2D's bias divider, are predicted at each corner and counted in that limit. It searches the RF current up to 1.3 mA a device. Of the points that meet the IIP3 need it keeps the least current whose worst-corner gain meets the core's goal (the target less the planned 4 dB S2D, plus 1 dB), or else the most worst-corner gain.

The quad check over the whole chain is what moved the plan. With the planned S2D at 5 dB and the RF pair at 1.0 mA and 0.2 V of overdrive, the quad pair's DC current fell to 0.98 to 1.13 times the signal peak at tt and ff_cold, and every point of the search was refused. The ratio goes as I_DC R_out/A for a total gain A, so the core now runs 1.2 mA a device at 0.25 V of overdrive, gets more of its gain from R_out through the loop, and leaves the S2D 4 dB, the low end of its planned 4 to 6 dB. The block's predicted current, with the S2D and D2S, is 3.63 to 3.72 mA, against the 3.9 mA refusal.

The prediction solves each corner from the tables rather than from fitted constants:

- The constant-gm reference is the current at which MB2, with its gate at MB1's diode voltage and its source on RREF, carries the current of its legs. The replica's gate follows from the pfet mirror and the replica's own diode and strips.
- The RF device and the quad are solved together: the quad pair must carry the RF current, and the quad's source sets the RF device's VDS. The quad's source is taken at the LO zero crossing for the saturation checks, and as its mean over the LO period (the gates at the bias plus and minus the LO, at four phases a quarter period) for the RF device's DC current.
- Gain is (2/pi) Gm R_out times the RF coupling divider, with 1.5 dB lost to the sine LO. Gm is the degenerated device's small-signal b1 below, and R_out is R_D, half the 1 kohm load, the output resistance of the quad device at an LO peak, cascoded by the degenerated RF device, the IF source's output resistance and the sense string (CMS is a virtual ground for the difference).
- The loop holds the IF common mode at the divider's share of VDD. The source current is the RF current less the loads' (VDD - V_cm)/R_D, and its gate voltage comes from the pfet table. The amplifier's tail is the reference current, and its input pair's gm sets the unity-gain frequency gm/(2 pi 2 C_M) with C_M a Miller capacitor. The phase margin is 90 degrees less the IF node's pole (the sources' gm over the IF node's other capacitance, split off by C_M) and the mirror's pole-zero pair.
- IIP3 comes from ID(VGS) of one degenerated device. A quintic fit through the table's VGS points within 150 mV of the bias gives a1, a2 and a3 (linear interpolation has no curvature), and the body effect adds to the feedback. With T = a1 Rs, the degenerated device has b1 = a1/(1 + T) and b3 = (a3 (1 + T) - 2 a2^2 Rs)/(1 + T)^5. Each device sees half the differential input, so the intercept at the pins is 2 sqrt(4/3 |b1/b3|) over the coupling divider.
- P1dB is the lower of IIP3 less 9.64 dB and the input at which the RF signal current reaches the quad pair's DC current.

The IIP3 that the core needs follows from the chain: with the planned S2D stage of 4 dB and its own IIP3 6 dB above the target, 1/A^2 = 1/A_s2d^2 + G_s2d^2/A_core^2 asks the core for 7.26 dBm at its input for the +2 dBm target.

Predicted by the tool at each locked corner (`jarsize::mixer gilbert -rf 900e6 -lo 880e6 -vdd 1.8 -gain 8 -iip3 2` on 2026-12-25, with the S2D and D2S sized). Gain, IIP3 and P1dB are the core's, at its differential RF pins. VDS quad is at the trough of the IF swing at -10 dBm, and the quad ratio takes the signal through the S2D's predicted gain at each corner:

| corner | VDD (V) | RF device (mA) | block with S2D and D2S (mA) | IF common mode (V) | VDS RF (V) | VDS quad (V) | gain (dB) | IIP3 (dBm) | P1dB (dBm) | IF pole (MHz) | quad DC over signal peak |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.800 | 1.177 | 3.628 | 1.080 | 0.435 | 0.478 | 5.70 | 12.34 | -2.38 | 180 | 1.58 |
| ss_hot | 1.710 | 1.237 | 3.717 | 1.026 | 0.364 | 0.502 | 4.97 | 13.23 | -0.92 | 158 | 1.87 |
| ff_cold | 1.890 | 1.205 | 3.717 | 1.134 | 0.531 | 0.416 | 6.57 | 11.05 | -3.66 | 214 | 1.31 |

and for the loop, with the margin VDS - VDSAT of the amplifier's input devices and its tail:

| corner | load current (mA) | source current (mA) | source VSD (V) | CMG (V) | R_out (ohm) | unity gain (MHz) | IF node pole (MHz) | phase margin (deg) | MA1 margin (V) | MA2 margin (V) | MA5 margin (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.412 | 0.765 | 0.720 | 0.568 | 367 | 10.0 | 590 | 88.1 | 0.017 | 0.108 | 0.011 |
| ss_hot | 0.334 | 0.903 | 0.684 | 0.567 | 380 | 7.5 | 512 | 88.3 | 0.008 | 0.100 | -0.116 |
| ff_cold | 0.509 | 0.696 | 0.756 | 0.598 | 342 | 13.7 | 693 | 87.7 | 0.048 | 0.133 | 0.097 |

Only MA2, whose drain is CMG, is refused under 0.1 V. MA1's drain is the mirror's diode and the tail's is CMT, and both have less than the margin at ss_hot. In the predicted figures the tail is out of saturation there, which lowers its current and the loop gain but leaves the loop stable (cmloop bench below). Widening the amplifier moves CMT up, but the layout's IF jog does not fit at those sizes yet, so this stands in signoff/pending (jarsize:loop:amp_headroom).

The IIP3 prediction holds the RF device's own distortion only. With the loop the quad keeps 0.4 to 0.5 V of VDS at every corner, where the first cut left it 0.30 V at ss_hot, and the prediction now comes within 2.2 dB of the two-tone bench at all three corners (see Prediction against simulation).

## S2D and D2S stages

The S2D is a degenerated differential pair of nfet_01v8 units (MI1, MI2, W=5 L=0.15) over a tail of reference units (MIT, W=4 L=1, each a copy of MB1). RF drives MI1's gate through CI1, and CI2 decouples MI2's gate, so the pair sees the whole pin amplitude as its differential input. Both gates sit on VBS, which a res_high_po divider (RV3, RV4) sets and CBS decouples. The res_high_po loads RDI1 and RDI2 give RFP and RFN, which CR1 and CR2 carry to the RF pair's gates. The D2S is a pair (MO1, MO2) on IFP and IFN with a pfet mirror load (MO3, MO4), whose output is IFO, over its own tail of reference units (MOT).

| group | devices | size |
|---|---|---|
| S2D pair | MI1a-b, MI2a-b | 2 units of nfet_01v8 W=5 L=0.15 a side |
| S2D degeneration | RI1a-b, RI2a-b | two res_high_po_5p73 strips L=0.85 in parallel a side, to the tail node TI |
| S2D tail | MITa-ah | 34 units of nfet W=4 L=1 on VN |
| S2D loads | RDI1, RDI2 | res_high_po_1p41 L=3.15 to VDD |
| S2D coupling and bias | CI1, CI2, RGI1, RGI2 | cap_mim_m3_1 25.26 um; res_high_po_0p35 L=10.09 from VBS |
| S2D bias divider | RV3, RV4a-d, CBS | res_high_po_0p35, 7.2 k over 52.8 k, so VBS is 0.88 VDD |
| D2S pair | MO1a-b, MO2a-b | 2 units of nfet W=5 L=0.15 a side |
| D2S mirror | MO3a-b, MO4a-b | 2 units of pfet W=10 L=0.5 a side |
| D2S tail | MOTa-g | 7 units of nfet W=4 L=1 on VN |

`jarsize::mixer::stages` sizes both from the tables, inside the search, so every point's checks and current hold them:

1. Tails. Each tail takes whole reference units for its current at tt, 0.90 mA for the S2D and 0.17 mA for the D2S (rules s2d_current and d2s_current). With 28.1 uA a unit that is 34 and 7 units. The architecture's plan was 0.6 and 0.35 mA, but after extraction the S2D needs the larger share (After extraction).
2. S2D pair and degeneration. The pair starts at one unit and the degeneration at gm Rs = 0.2, drawn as res_high_po_5p73 strips in parallel. Rs steps up by 0.05 in gm Rs while the pair's own IIP3 is short of the target plus 6 dB at any corner. A margin that falls short moves the pair to one more unit, up to the most that keep 0.2 V of overdrive (2/(gm/ID)) at tt. One unit at 0.33 mA leaves the pair 0.39 V of VDSAT at ss_hot, and with the tail's need below it no load is short enough for both, so the tool takes two units.
3. VBS. The divider is placed so that the tail keeps VDSAT plus 0.1 V at ss_hot on the trough of a -10 dBm signal, where the tail node falls by half the input amplitude. The tail's VDSAT is 2/(gm/ID) of a unit at MB1's own bias, 0.31 V at ss_hot, so VBS sits higher than the 0.83 VDD of the first sweep.
4. Load. The load gives the planned 4 dB (rule s2d_gain_db) at f_rf with the output pole, at the corner of most gain. The quad's ratio is held to the whole chain's gain, and with the load set for 4 dB at tt the S2D gave 4.4 dB at ff_cold, which took the ratio there under 1.3 and moved the search to a smaller core with 2.4 dB at ss_hot. The load is never longer than leaves the pair its margin at DC.
5. D2S. The pair is at gm/ID 12 and the mirror at gm/ID 5 (L=0.5), each for half the tail. The pair's gates count in the IF node's capacitance, so the IF MIMs shrink from 21.77 to 21.61 um to keep the pole at 180 MHz at tt.

The prediction at each corner solves the S2D's DC point from the tables: the tail carries what its units give at VN and the tail node's voltage, and the tail node settles where the pair's VGS and the drop on Rs leave it below VBS. The gain is g1 R_L/sqrt(1 + (f_rf/f_p)^2), with R_L the load beside the pair's degenerated output resistance and the RF gate's bias resistor. The output node holds the RF pair's gate through CR1 (about 72 fF), the pair's drain (rule drain_cap) and 150 fF for the coupling plate's bottom plate and the wiring (rule s2d_node_cap), which the schematic does not have. The extraction puts about 92 fF of wiring and bottom plate there, and 150 fF is what brings the prediction near the extracted gain (After extraction). For IIP3 we take b1, b2 and b3 of one degenerated device (as for the RF pair). The tail holds the pair's sum, so its node moves by -b2 v^2/(4 b1), and a differential input v gives g1 = b1 and g3 = b3/4 - b2^2/(2 b1). For a square-law pair this is the familiar sqrt(32/3) Vov. The chain's IIP3 takes the S2D's and the core's third-order terms in phase. The S2D's margins are taken on the trough at -10 dBm. The tail's VDS is the tail node less half the input amplitude, and the pair's is its drain less half the output swing, less its source raised by half the input and its own signal current through Rs. The D2S's current and its tail's margin are printed but not refused.

Predicted by the tool for the sizing of commit c0e30ec (0.65 mA S2D, 0.35 mA D2S, 30 fF node rule), in the same run as the core's table above. The current sizing's figures are in After extraction.

| corner | S2D current (mA) | S2D gain (dB) | output pole (MHz) | S2D own IIP3 (dBm) | tail margin (V) | pair margin (V) | VBS (V) | D2S current (mA) | D2S tail margin (V) | chain gain (dB) | chain IIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.664 | 3.63 | 1853 | 9.84 | 0.262 | 0.530 | 1.536 | 0.334 | -0.026 | 9.32 | 6.23 |
| ss_hot | 0.674 | 3.63 | 1536 | 11.05 | 0.101 | 0.442 | 1.459 | 0.302 | -0.116 | 8.60 | 7.25 |
| ff_cold | 0.667 | 4.01 | 2295 | 8.26 | 0.442 | 0.572 | 1.613 | 0.345 | 0.075 | 10.58 | 4.60 |

The D2S tail has no margin at tt and ss_hot. Its gates sit at the IF common mode, 1.03 V at ss_hot, and the pair's VGS leaves the tail node at 0.19 V, so it carries 0.30 mA there against 0.33 mA at tt. IFO is a test output, so this is printed rather than refused.

The tool refuses a sizing whose S2D tail (MIT) or pair (MI1) has less than 0.1 V over VDSAT at any corner, whose S2D own IIP3 is under the target plus 6 dB at any corner, or whose total current passes 3.9 mA, and names the corner, the stage's device and, for the current, the S2D's and D2S's share.

### S2D prediction against simulation

The schematic runs are `signoff sim signoff/mixer.toml op|conv|twotone --schematic --corner CORNER` (with the twotone post script) in a copy of this worktree, with the tool's netlist of the sizing above and single-ended copies of the benches (50 ohm source into RF, the DFT on v(rf), IFO left open), 2026-12-25. The core alone is the sized mixer of Prediction against simulation. The S2D's gain is the chain's conv gain less the core's. Its own IIP3 is what the cascade leaves once the core's IIP3, referred to the pin through the simulated S2D gain, is taken out of the chain's, with the terms in phase as in the prediction.

| corner | S2D gain predicted (dB) | S2D gain simulated (dB) | S2D own IIP3 predicted (dBm) | S2D own IIP3 from simulation (dBm) | chain gain predicted / simulated (dB) | chain IIP3 predicted / simulated (dBm) |
|---|---|---|---|---|---|---|
| tt | 3.63 | 4.02 (10.07 less 6.05) | 9.84 | 10.06 (chain 4.85, core 10.43) | 9.32 / 10.07 | 6.23 / 4.85 |
| ss_hot | 3.63 | 4.26 (9.68 less 5.42) | 11.05 | 9.66 (chain 4.64, core 10.54) | 8.60 / 9.68 | 7.25 / 4.64 |
| ff_cold | 4.01 | 4.18 (10.96 less 6.78) | 8.26 | 10.40 (chain 3.59, core 8.78) | 10.58 / 10.96 | 4.60 / 3.59 |

At tt the gain is predicted 0.39 dB low and the own IIP3 0.22 dB low, inside the aims of 1.5 dB and 3 dB, so no `jarsize:predict` row is needed. The gap is the 30 fF of plate and wiring that the schematic lacks, worth 0.41 dB at tt through the pole (1853 MHz, 2548 MHz without it). At the other corners the gain is 0.17 to 0.63 dB low and the own IIP3 1.39 dB high at ss_hot and 2.14 dB low at ff_cold. The simulated S2D gain does not rise at ff_cold as the prediction does. The chain meets its +2 dBm and 8 dB at all three corners on the schematic, with the least IIP3 at ff_cold.

The op bench gives the S2D's nodes within 10 mV of the prediction (tail node 0.565, 0.460 and 0.702 V against 0.563, 0.455 and 0.702 V at tt, ss_hot and ff_cold, sources 0.603, 0.505 and 0.735 V, outputs 1.494, 1.347 and 1.627 V). The block draws 3.564, 3.651 and 3.652 mA against 3.628, 3.717 and 3.717 mA predicted, 1.8 percent under. These runs are on the schematic only, with the D2S of commit c0e30ec (one 11.5 um pair device and one 19.5 um mirror device a side). The D2S is now drawn in whole units, 4 RF units a side for the pair and 2 IF-source units a side for the mirror, because a 19.5 um PMOS left its diffusion more than 15 um from the n-tap (LU.3).

### After extraction

The first extracted run is `signoff run signoff/mixer.toml --only drc,lvs,pex,spec` on the views of commit c81dcde, 2026-12-25. LVS and extraction passed. DRC failed on LU.3 at the D2S mirror, which commit 8c8de31 mends by moving the mirror in the PMOS array, with no other device moved. The core alone is the CI run of commit eeb8bbd.

| corner | chain gain (dB) | core alone (dB) | chain IIP3 (dBm) | input P1dB (dBm) | idd (mA) | S2D current (mA) |
|---|---|---|---|---|---|---|
| tt | 4.55 | 4.42 | 8.03 | above -2.04 (lower bound) | 3.59 | 0.54 |
| ss_hot | 3.80 | 3.88 | not finished when this was written | above -2.03 (lower bound) | 3.68 | 0.56 |
| ff_cold | 5.27 | 4.77 | 7.04 | -2.66 | 3.63 | 0.53 |

So the S2D gives -0.1 to +0.5 dB after extraction against 4.0 to 4.3 dB on the schematic. The extracted wiring and plate capacitance on its output nets explains most of it. Summed over every piece of each net, RFP carries 117 fF, GRF1 114 fF and GI1 100 fF. Of each, about 56 fF is the coupling capacitor's own plate-to-plate term, which lies across the capacitor and loads nothing, so about 60 fF of wiring and bottom plate sits on RFP and about 58 fF on GRF1, which the 1.3 pF coupling hands on to RFP almost whole. With the RF pair's gates that puts the S2D's output pole near 600 MHz for an 850 ohm load. The same figures, lumped onto the schematic as 111 fF on RFP and RFN, 110 fF on GRF1 and GRF2 and 96 fF on GI1 and GI2 (an earlier sweep with one pair unit, a 4.8 um load and 24 tail units), took the chain from 9.91 to 4.11 dB at tt.

Attempts so far:

1. As sized (commit c81dcde): the figures above, chain gain 3.80 dB at ss_hot.
2. Shorter tracks (commit 9275a85 on branch crfix, merged): the metal2 tracks of GRF1/2, RFP/RFN and GI1/GI2 run only between their first and last drop, and the capacitors' strips are met at the height nearest the nets' verticals. The summed capacitance fell to 104, 100 and 86 fF (RFP, GRF1, GI1), and `signoff sim signoff/mixer.toml conv --corner tt` on the extracted netlist gave 5.35 dB at tt. The other corners have not been run.

3. More current for the S2D (commit 8a85787): rule s2d_node_cap at 92 fF, the extracted wiring and bottom plate of attempt 2, the S2D tail at 0.82 mA (31 units) and the D2S tail at 0.17 mA (7 units) to pay for it. On the schematic a 0.17 mA D2S tail, with a 10 um pair device and a 20 um mirror device a side, had given IFO at 0.60 to 0.64 V and -2.7 to +0.2 dB from IFP/IFN into the probe at the three corners. The tool chose two degeneration strips a side, a load of L=2.32 um and VBS at 0.87 VDD, and predicted 3.65, 3.50 and 4.03 dB for the S2D. `signoff sim signoff/mixer.toml conv --corner CORNER` on the extracted netlist (DRC, LVS and extraction passed) gave 6.26, 5.75 and 6.63 dB at tt, ss_hot and ff_cold, and the block drew 3.61, 3.72 and 3.66 mA. So ss_hot missed by 0.25 dB, and the S2D still gave about 2 dB less than predicted.
4. A node model that matches the extraction (commit 8783e79): rule s2d_node_cap at 150 fF, so the tool's pole sits where the extracted gain puts it, and the S2D tail at 0.90 mA (34 units). The tool lengthened the load to L=3.15 um and predicted 3.64, 3.09 and 4.03 dB for the S2D, with the block at 3.76, 3.87 and 3.84 mA. The same extracted conv runs gave 7.33, 6.74 and 7.50 dB, and 3.69, 3.79 and 3.73 mA. The conversion gain row is met at every corner on this sizing. The S2D now gives 2.9, 2.9 and 2.7 dB over the core alone after extraction. The whole specification run on the same views (Sign-off figures, 2026-12-26) met all six binding rows at the three corners. The p1db bench crossed 1 dB at -2.49, -2.94 and -3.09 dBm at tt, ss_hot and ff_cold, against the -10 dBm row.

With 150 fF the prediction holds the whole extracted loss in one lumped node capacitance, about 60 fF more than the extraction's wiring and plate alone. Part of the rest is the S2D's current. After extraction the op bench reads 0.71 mA in its loads at tt against 0.94 mA predicted and 0.92 mA on the schematic, because the tails' sources sit about 21 mV over the reference's on the VSS return (Sign-off figures). Another part is the resistance that the extraction puts between the pair's sources and its degeneration strips. The extracted op at tt reads 22 mV there at 0.37 mA a side, about 59 ohm beside the strips' 60 ohm, and about 48 ohm of it is the extraction's own terminal ladder in the two W=5 units (tool row jarsize:extraction). The pair's and the loads' junction and plate capacitance have not been separated out. `tclsh benches/s2d_parasitics.tcl` puts both into a copy of the tool's S2D prediction, the node at 92 fF and 59 ohm added to each side's degeneration in the gain, for the committed sizing (run of 2026-12-26). It then predicts 3.42, 3.22 and 3.41 dB for the S2D at tt, ss_hot and ff_cold, against 2.91, 2.86 and 2.73 dB after extraction, which we take as the chain's extracted gain less the core alone's (the core alone is from the views of commit e2df314, driven from differential pins). With no parasitics at all the same model gives 6.19 dB at tt, and the schematic gives 6.21 dB (12.26 dB for the chain less 6.05 dB for the core alone). The committed rule still lumps 150 fF, which predicts 3.64, 3.09 and 4.03 dB. Commit d33708e puts both into the tool's rules, s2d_node_cap at 78 fF and s2d_source_res at 60 ohm, from the views of commit cb25a22. The 78 fF is RFP's and GRF1's summed extracted capacitance less the coupling capacitor's own plate-to-plate element (62.9 fF, one element in the netlist), and the 60 ohm is the DC operating point's drop from the pair's sources to its strips at 0.44 mA a side. The tool then lengthens the S2D load to L=3.60 um and predicts 4.03, 3.83 and 3.89 dB for the S2D and 9.73, 8.79 and 10.46 dB for the chain. `signoff sim signoff/mixer.toml conv` on the extracted netlist of those views gives 7.76, 7.04 and 7.74 dB at 3.64, 3.74 and 3.69 mA. With both rules at zero the prediction of the schematic comes within 0.38 dB of its gain at tt (predict.test, cases predict-schematic-*). The CI run of commit 3380ba6 on the same views met every binding row (Sign-off figures).

The conv bench also prints the S2D's own gain, RFP - RFN at f_rf against the pin (s2d_gain_db), and the RF pair's gates behind the couplings, GRF1 - GRF2 (rf_gate_gain_db), so the prediction is now held against the S2D itself rather than against the chain less the core. `signoff sim signoff/mixer.toml conv` on the views of commit d33708e with the bench of commit 182214e (2026-12-26) gave:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| S2D gain after extraction (dB) | 3.72 | 3.50 | 3.46 |
| tool, rules at 78 fF and 60 ohm (dB) | 4.03 | 3.83 | 3.89 |
| S2D gain on the schematic (dB) | 6.61 | 6.84 | 5.96 |
| tool, both rules at zero (dB) | 6.69 | 6.82 | 6.14 |
| RF pair gates after extraction (dB) | 2.51 | 2.44 | 2.07 |
| RF pair gates on the schematic (dB) | 6.11 | 6.41 | 5.38 |

The tool's figures are from `tclsh benches/s2d_parasitics.tcl 78e-15 60 0 0` on the same sizing. The prediction lies 0.31, 0.33 and 0.43 dB over the extracted S2D, and within 0.18 dB of the schematic's, so the S2D's model gap is closed. The chain is still predicted about 2 dB over its extracted gain (9.73 against 7.76 dB at tt), and that gap now lies after the S2D: the coupling into the RF pair's gates loses 1.1 to 1.4 dB after extraction against 0.4 to 0.6 dB on the schematic, since rule s2d_node_cap lumps GRF1's wiring at RFP and the core's input divider leaves it out, and the rest is the core's own wiring (row jarsize:wiring:gain_gap).

## Layout

`jarsize::mixer gilbert` emits one Magic Tcl script (design/gilbert_mixer/gilbert_mixer_layout.tcl) from the same device list as the netlist, so a change of size reaches both. The floorplan is mirrored about a vertical axis. The core column holds, from the bottom up, the degeneration array (with the S2D's strips), the RF pair's array (with the S2D and D2S pairs beside it), the quad, the loads (with the sense strings and the S2D loads), the bias resistors of the RF, LO and S2D gates, and the PMOS array at the top (the reference's PMOS, the IF sources, the amplifier's mirror and the D2S mirror). The left bias column holds the reference resistor, the reference's NMOS, the amplifier and the CM divider, and the right one the replica, the LO divider and the S2D and D2S tails. The MIM capacitors stand in columns at the left and right edges, CR, CL, CIF, CC and CI from the bottom up, each pair mirrored, with the decoupling capacitors CB and CBS where they fit.

Every array is drawn with dummies at both ends of each row and sits in its own guard ring, a p+ ring on VSS for the NMOS and resistor arrays and an n-well ring on VDD for the PMOS array. The emitter refuses a device whose diffusion lies more than 15 um from a tap cut (LU.3). The RF pair and its degeneration are one common-centroid group, the quad and the IF sources are drawn matched, and the emitter refuses a routing in which a pair's wiring is not the mirror image of its partner's. Routing is metal2 tracks inside the arrays, metal3 verticals between them and metal4 jogs across the axis. The core's nets take verticals at fixed offsets from the axis, VDD on the axis, VSS either side and the pairs outwards. A bias column's nets that leave it take verticals in a band beside it. VDD is a metal4 rail across the top and VSS is the block's ring, with both pins at the centre. The IF pole is placed with CIF1 and CIF2 (21.63 um plates) on IFP and IFN, so the pole sits between the IF bandwidth row and the 6 dB the isolation needs at 880 MHz (if_pole rule, 180 MHz at tt). The views of commit 5da0092 are 135.66 x 154.91 um, DRC and LVS clean.

## IF common-mode loop

In the first cut the loads carried the whole core current. The constant-gm reference raises that current as mobility falls, so the load drop grew from 0.69 V at ff_cold to 1.03 V at ss_hot, the IF nodes sat at 0.68 V there and the quad was at the edge of triode. The core's gain-plus-IIP3 sum was 11.51 at tt and 8.46 at ss_hot after extraction.

The loop takes the IF common mode away from the loads. PMOS sources MP1 and MP2 feed IFP and IFN from VDD. The sense strings RC1 and RC2 give the IF common mode at CMS, and the amplifier (MA1 to MA5) compares it with CMR, 0.6 VDD from the divider RM1/RM2, and drives the sources' gates (CMG). A rise at CMS raises CMG and cuts the sources' current, so the loop is negative. The loads now carry about a third of the RF current and can be 2.2 times longer (1.75 k against 0.79 k), so R_out rises toward the 500 ohm half load while the quad keeps its whole DC current and about 0.5 V of VDS at every corner. The amplifier's tail MA5 copies the reference's MB1. Until the reference runs, the mirror pulls CMG to VDD, the sources are off and the loads hold the IF nodes at VDD.

The compensation is a Miller capacitor from CMG to each IF node (CC1, CC2). For the difference CMG is a virtual ground, so the two capacitors are part of the IF pole and the IF capacitors shrink to one 21.77 um plate a node. For the common mode they put the dominant pole at CMG and push the IF node's pole out to several hundred MHz. The loop's unity-gain frequency is then gm_MA1/(2 pi 2 C_M). A first version with one capacitor from CMG to VDD needed 3.2 pF (a 40 um plate) for 74 degrees of margin, where the Miller pair is two 1.17 pF plates.

### Loop-gain bench

A deck cannot put a series source inside the cell, so the cmloop bench is a command (benches/cmloop.tcl with the deck benches/cmloop.sp). It copies the netlist it is given, finds the nfet whose gate is on CMS and whose channel reaches CMT (MA1, by its nets, since extraction renumbers devices and may swap drain and source), moves that gate to a node of its own and puts an AC source between it and CMS. With the LO pins at 0 V, so the quad sits balanced on VBLO, an .ac sweep from 10 Hz to 1 GHz gives T = -V(CMS)/V(gate), and the script reports the DC loop gain, the unity-gain frequency and the phase margin. Voltage injection is exact here as long as the gate's impedance is far above the sense node's 15 k, which holds up to a few hundred MHz. A first sweep to 10 GHz read |T| above 1 at the top end, where it no longer does, so the sweep stops at 1 GHz. The script fails when it finds no such device, when ngspice fails, or when the gain has no crossing. The row cm_phase_margin holds the margin to 60 degrees at every corner, and if_cm_ramp holds the IF common mode within 20 mV of CMR after the startup bench's 10 ms ramp.

On the schematic of the committed sizing (`signoff sim signoff/mixer.toml cmloop --schematic` and the same for startup, 2026-12-25):

| corner | DC loop gain (dB) | unity gain (MHz) | phase margin (deg) | IF common mode less CMR after the ramp (mV) |
|---|---|---|---|---|
| tt | 50.7 | 7.71 | 87.1 | 2.3 |
| ss_hot | 49.8 | 5.74 | 87.6 | 2.1 |
| ff_cold | 51.6 | 10.31 | 86.4 | 1.9 |

The tool predicts 10.0 MHz and 88.1 degrees at tt from MA1's gm (147 uS from the tables at half the tail current) and C_M = 1.17 pF, 1.30 times the bench's unity-gain frequency, inside the factor of 1.5 that the hand estimate is held to (`tests/cmloop_hand.test`, which runs the same bench outside signoff and reads 7.71 MHz). The estimate leaves out CMG's own capacitance (the 32 source gates) and the load that the sense strings put on CMS. The unit case `cmloop-unwrap` holds the margin routine to a loop that is unstable, 60 dB with poles at 1 kHz, 100 kHz and 100 kHz, which must read -36.6 degrees.

### Attempts

All on the schematic, two-tone at -35 and -30 dBm a tone, gain from the conv bench at -30 dBm, 2026-12-25. The first-cut and resized-load rows are the scratch netlists of commit 23e154d (variants/, since removed from the tree), and the loop rows are the tool's own sizing:

| design | corner | gain (dB) | IIP3 (dBm) | sum | idd (mA) | IF common mode (V) |
|---|---|---|---|---|---|---|
| first cut (commit dd61591) | tt / ss_hot / ff_cold | 3.54 / 2.85 / 4.31 | 9.73 / 7.89 / 7.71 | 13.26 / 10.73 / 12.02 | 2.13 / 2.21 / 2.22 | 1.027 / 0.761 / 1.206 |
| loads L=1.10, 1.49 times the RF current | tt / ss_hot / ff_cold | 3.24 / 2.43 / 3.58 | 10.06 / 8.33 / 9.16 | 13.29 / 10.76 / 12.74 | 3.10 / 3.23 / 3.15 | 1.035 / 0.778 / 1.228 |
| loads L=0.78, 1.74 times the RF current | tt / ss_hot / ff_cold | 2.90 / 1.94 / 3.13 | 10.35 / 8.52 / 9.85 | 13.25 / 10.46 / 12.97 | 3.58 / 3.72 / 3.60 | 1.036 / 0.786 / 1.234 |
| loop, capacitor to VDD, first-cut RF pair | tt / ss_hot / ff_cold | 5.08 / 4.42 / 5.82 | 9.85 / 9.87 / 8.15 | 14.92 / 14.28 / 13.96 | 2.17 / 2.27 / 2.26 | 1.083 / 1.023 / 1.137 |
| loop, Miller, 0.95 mA a device, 4-unit quad | tt / ss_hot / ff_cold | 5.03 / 4.31 / 5.81 | 10.09 / 10.21 / 8.36 | 15.12 / 14.52 / 14.17 | 2.10 / 2.18 / 2.17 | 1.082 / 1.028 / 1.135 |
| loop, Miller, 1.2 mA a device, 14-unit quad, sources at gm/ID 8 (commit a0adb2b) | tt / ss_hot / ff_cold | 6.19 / 5.58 / 6.92 | 10.42 / 10.45 / 8.85 | 16.62 / 16.03 / 15.77 | 2.65 / 2.76 / 2.72 | 1.082 / 1.028 / 1.135 |
| loop, Miller, 1.18 mA a device, 12-unit quad, sources at gm/ID 7 (as built) | tt / ss_hot / ff_cold | 6.05 / 5.42 / 6.78 | 10.43 / 10.54 / 8.78 | 16.48 / 15.96 / 15.55 | 2.55 / 2.66 / 2.61 | 1.082 / 1.028 / 1.136 |

Resized loads lose: more RF current raised the effective Gm only 1.21 and 1.28 times, the gain fell with the shorter loads, and the ss_hot sum stayed near 10.5. The loop gains 3.5 to 5.3 dB of sum at ss_hot. On the schematic the built core's sum at ss_hot is 0.52 dB under its sum at tt, inside the 2 dB that the headroom rule asks, with the margins at 0.1 V on both devices. The as-built row comes from `tests/predict.test` in `make test` and the op bench on the schematic (`signoff sim`), both 2026-12-25. The extracted figures are under Sign-off figures.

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

Before the fix, the ss crossing gave 0.030 mA, RF gates at 0.271 V and 8.5 nA in each RF device. The ff crossing did not change. The constant-gm current moves with mobility and the resistor corner, so the reference runs from 16 uA in the cold slow case to 37 uA in the hot fast one. At the ss crossing the quad's gate-source bias is only 0.76 V, close to its threshold in the cold. The conv and isolation benches have not run at the crossings in our own runs yet. On the extracted netlist of commit 4c4c399, under the conv bench's conditions, the block as built, with the S2D and D2S, fails conversion_gain (under 6 dB) and supply_current (over 4 mA) at ff, 125 C, 1.71 V with low passives, and fails supply_current (over 4 mA) at ss, 125 C, 1.71 V with low passives. Both stand in signoff/pending.

These crossing figures are of the first cut. The crossings have not been run again on the gm/ID-sized mixer.

The startup bench holds the reference to its range after a 10 ms VDD ramp and after a start from a forced zero-current state, with the LO off, at every corner. A slow ramp alone proves little. With MS1 removed from a copy of the schematic (commit 209a048), the ramp still started the reference at tt (24.3 uA) and ss_hot (24.7 uA) but not at ff_cold (10.6 pA), and the forced start stayed under 0.2 nA at all three corners.

## The test output IFO

IFO is a test output for a high-impedance probe, AC-coupled, of 1 Mohm and 10 pF. A 50 ohm analyser is not a load it is meant for, because its 0.17 mA tail could give at most 8.5 mV peak into 50 ohm. The ifo bench (benches/ifo.sp) drives two copies of the block, one at -30 dBm for the gain from the RF pin and from IFP/IFN into the probe, and one at -10 dBm for the swing and its second harmonic. No row holds its figures.

IFO's DC level follows any DC difference between IFP and IFN, because the mirror-loaded D2S has a large gain at DC. After extraction the two IF nodes sit 0.4 mV apart with the LO stopped (DC operating point at tt), where IFO is at 0.59 V, but 16 mV apart with the LO running (op bench at tt, 1.075 and 1.091 V), where IFO averages 0.43 V against 0.57 V on the schematic. The LO's feedthrough into the IF nodes is thus not quite balanced in the layout. At ss_hot the IF nodes sit at 1.03 V, which leaves the D2S tail no margin, and the sizing prints that rather than refusing it.

With the LO running, IFO's DC level takes a few hundred ns to settle to that difference, and the D2S's gain into the probe falls with it. The ifo bench reads one IF period from 50 ns, before IFO has settled, so its gain, swing and harmonic figures are read too early and are not given here. Settled, the D2S gives less than unity from IFP/IFN into the probe.

## Noise bench, not built yet

The noise bench will use a frozen-LO model. With the LO frozen the circuit does not convert, so a .noise run at the 20 MHz IF would see the RF gate bias resistors at 20 MHz, where each looks like 3.9 kohm at the gate instead of 3 ohm at 900 MHz, and report a noise figure above 16 dB. The model therefore takes the noise of the stages before the quad at 860 and 900 MHz, as current into the quad weighted by the LO phases, and only the quad and load noise at 20 MHz.

## Isolation against the hand formula

`tests/isolation_hand.test` plants 5 mV between the RF gates of a copy of the schematic, removes the IF capacitors and runs the isolation bench at tt. The line at f_lo should then be (2/pi) Gm x 5 mV x R_out, with R_out the differential output resistance. The bound is 1 dB.

On the first gm/ID-sized mixer, before the loop, the bench read 31.09 dB and the formula 31.83 dB. The loop added three things that the formula did not hold, so the copy now also removes the Miller capacitors (for the difference they are part of the IF pole) and holds CMG with a source at its op value, and R_out per node takes the load R_D from its own current, the IF sources' output resistance and the sense string as well as the quad. With the quad's r_o from an op at the LO zero, where all four quad devices are half on, the formula read 30.37 dB against the bench's 28.65 dB. In the bench the quad is switched, so each node sees one device cascoded by the degenerated RF device and one device off. Taking those terms, and Gm, from an op with the LO gates split by v_lo gives R_out = 733 ohm, Gm = 11.14 mS and 27.27 dB, now 1.38 dB the other way. The case stays in as a listed miss (tests/misses.txt) with these figures. Its Gm leaves out the body effect in the degeneration, which would bring it to 1.12 dB, and the static op leaves out the soft switching near the LO's zero crossings. The test runs with ngspice outside signoff (2026-12-25).

## Extraction

Commits d259e09 and 102fb51 named in this document were made on 2026-12-25 and are not in the repository's history, which was rebuilt that day from the working tree (Run times, section Commit names); their figures stand as those runs gave them.

The cell is signed off with parasitics = "rc". Magic's resistance extraction runs on the whole cell and gave about 1370 resistors and 560 capacitors of wiring on the first cut, and about 9400 and 5600 on the loop's layout. The wiring study below was made on the first cut and has not been repeated on the loop's layout.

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

## Compression bench

benches/p1db.sp drives one tone at f_rf through the 50 ohm source and the ideal balun of the conv bench, with the LO at 880 MHz, and steps it through eight levels in time: -22, -18, -14, -10, -8, -6, -4 and -2 dBm, finer where compression is expected. Each level settles for 50 ns (the first from t = 0, the others after a 10 ns ramp from the level before) and is measured over one IF period of 50 ns, with single-bin DFT integrals of the pin at 900 MHz and of the differential IF at 20 MHz. The step is 20 ps. On the schematic, 100 and 200 ns of settling at each corner, a 100 ns window at tt and a 10 ps step at tt all moved every level's gain by 0.002 dB or less.

The post script, benches/p1db_post.tcl, takes the gain at each level against the measured pin power and passes them to `jarsize::crossing` with a drop of 1 dB. The reference is the gain at the lowest level, so a gain that rises first (expansion) must still fall the whole 1 dB under the small-signal gain, not under its peak. The crossing is interpolated linearly in dB between the two levels around it. If no level falls 1 dB, the script says how far the highest level fell and gives no figure, so the row fails rather than carry an invented crossing.

Without the S2D stage no level reaches 1 dB of compression. From `signoff sim signoff/mixer.toml p1db` on the benches of commit 95ee780 (the same decks as the run's commit, which rebases renamed), with the views of commit e2df314, under `taskset -c 6,7` (2026-12-25):

| netlist | corner | gain at -22 dBm (dB) | compression at -2 dBm (dB) | figure |
|---|---|---|---|---|
| schematic | tt | 6.05 | 0.44 | none |
| schematic | ss_hot | 5.42 | 0.43 | none |
| schematic | ff_cold | 6.77 | 0.66 | none |
| RC-extracted | tt | 4.41 | 0.44 | none |
| RC-extracted | ss_hot | 3.88 | 0.44 | none |
| RC-extracted | ff_cold | 4.76 | 0.56 | none |

A copy of the deck with the levels moved to -22, -10, -4, -2, 0, 2, 4 and 6 dBm, run by hand on the schematic, crosses 1 dB at +1.73, +1.64 and -0.06 dBm at tt, ss_hot and ff_cold. The third-order rule (IIP3 less 9.6 dB, from the twotone figures in Prediction against simulation) gives +0.83, +0.94 and -0.82 dBm, 0.7 to 0.9 dB under the simulation. The sizing predicts -2.38, -0.92 and -3.66 dBm, 2.6 to 4.1 dB low. So the core alone meets the -10 dBm row by about 10 dB. The eight levels are set for the whole chain, where the S2D's 4 to 6 dB of gain moves compression down by as much. The quad is not starved either. Through a 4 dB S2D the core would see about -6 dBm for -10 dBm at the pin, where it compresses 0.27 dB at ff_cold on the schematic and 0.22 dB after extraction.

## IF bandwidth bench

benches/ifbw.sp keeps the LO at f_lo and steps one tone at -30 dBm to 900, 980, 1080, 1180 and 1280 MHz, for an IF of 20, 100, 200, 300 and 400 MHz. At the end of each window the tone fades into the next over 10 ns. Every tone lies on the 20 MHz grid, so each step settles 50 ns and is measured over 50 ns as in the compression bench. On the schematic 100 ns of settling (tt and ss_hot) and a 10 ps step (tt) moved every gain by 0.002 dB or less. The deck prints the IF of each step with the amplitudes.

The post script, benches/ifbw_post.tcl, finds where the gain falls 3 dB under the 20 MHz gain with `jarsize::crossing`, linear in dB against frequency. Where no step falls 3 dB it prints the highest IF stepped, 400 MHz, as bw_mhz and says on the next line that the figure is a lower bound.

From `signoff sim signoff/mixer.toml ifbw` in the same way, with the sizing's IF pole beside it:

| corner | schematic (MHz) | RC-extracted (MHz) | predicted pole (MHz) |
|---|---|---|---|
| tt | 207.4 | 173.6 | 180 |
| ss_hot | 176.0 | 150.7 | 158 |
| ff_cold | 251.9 | 207.4 | 214 |

On the schematic the -3 dB point lies 11 to 18 percent above the sizing's single pole, and after extraction 3 to 5 percent under it, because the wiring adds capacitance at the IF nodes. The row's 100 MHz is met at every corner with at least 50 percent to spare, and no figure is a lower bound.

`tests/crossing.test` holds the interpolation's cases and `tests/stepped_post.test` the post scripts' reading of the fake logs in tests/cases/stepped (written by tests/cases/make_stepped_logs.tcl).

## Prediction against simulation

`tests/predict.test` sizes the mixer, and the core at 0.7 and 1.0 mA with gm Rs of 0.2 and 0.6, each behind the S2D that the tool sizes for it, and runs the conv and twotone benches on each schematic at tt, and on the sized mixer at ss_hot and ff_cold too. The aims are 1.5 dB for gain, 3 dB for IIP3 and for the sum, and 10 percent for the supply current. From its run in `make test` on a clean clone of commit 5da0092, 2026-12-26:

| case | gain predicted (dB) | gain simulated (dB) | IIP3 predicted (dBm) | IIP3 simulated (dBm) | sum predicted | sum simulated | current predicted (mA) | current simulated (mA) |
|---|---|---|---|---|---|---|---|---|
| sized mixer, tt | 9.33 | 12.26 | 6.78 | 3.75 | 16.11 | 16.02 | 3.755 | 3.691 |
| sized mixer, ss_hot | 8.06 | 11.90 | 8.20 | 3.37 | 16.25 | 15.27 | 3.870 | 3.791 |
| sized mixer, ff_cold | 10.59 | 12.48 | 5.22 | 2.98 | 15.81 | 15.46 | 3.838 | 3.777 |
| core, 0.7 mA, gm Rs 0.2 | 3.72 | 5.85 | 6.69 | 5.49 | 10.41 | 11.35 | 2.689 | 2.648 |
| core, 0.7 mA, gm Rs 0.6 | 1.08 | 3.17 | 7.97 | 7.71 | 9.05 | 10.87 | 2.729 | 2.689 |
| core, 1.0 mA, gm Rs 0.2 | 6.31 | 8.54 | 6.74 | 5.14 | 13.05 | 13.69 | 3.197 | 3.151 |
| core, 1.0 mA, gm Rs 0.6 | 3.67 | 5.87 | 7.96 | 7.37 | 11.64 | 13.24 | 3.251 | 3.209 |

The sum comes within 1.9 dB and the current within 2 percent. The gain is predicted 1.9 to 3.8 dB low, because the prediction puts 150 fF on each S2D output (rule s2d_node_cap) to stand for the extracted loss, and the schematic has none of it. The gain cases at tt and the sized mixer's IIP3 at tt (3.02 dB high) fail their aims, and all six stay in as listed misses (tests/misses.txt). After extraction the sized mixer gives 7.33, 6.74 and 7.50 dB (Sign-off figures), 2.0, 1.3 and 3.1 dB under the prediction at tt, ss_hot and ff_cold. A prediction of the schematic would leave the node at the drawn devices' own capacitance, and the test would then hold the schematic to it. That is not built yet.

The core-alone table of the loop's sizing (make test of 2026-12-25) gave the gain within 0.6 dB and the current within 2 percent, with the predicted IIP3 0.05 to 2.7 dB high.

## Sign-off figures

From the clean-clone CI run of commit 3380ba6 (`.ci/run` with an empty HOME, `signoff run signoff/mixer.toml`, signoff 1.6c, 2026-12-26, eight cores), whose views are the committed ones: the S2D sized with its extracted node and source resistance (rules s2d_node_cap and s2d_source_res) and the widened VSS return. It is the whole block, from the single-ended RF pin through the S2D, the core and the D2S, on the RC-extracted netlist at the corners of the specification. Every binding row is met at every corner. The isolation figure is the worst of 30 mismatch samples at each corner, and the sample is named. The spec group took 1532 s.

| row | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| conversion_gain (dB) | at least 6 | 7.76 | 7.04 | 7.74 | met |
| iip3 (dBm) | at least 0 | 6.36 | 5.91 | 6.31 | met |
| input_p1db (dBm) | at least -10 | -2.81 | -3.44 | -3.04 | met |
| supply_current (mA) | at most 4 | 3.64 | 3.74 | 3.69 | met |
| lo_if_isolation (dB) | at least 35 | 42.17 (sample 15) | 43.97 (sample 15) | 40.39 (sample 15) | met |
| if_bandwidth (MHz) | at least 100 | 149.8 | 130.4 | 179.9 | met |
| cm_phase_margin (deg), our own row | at least 60 | 87.49 | 88.82 | 85.88 | met |
| if_cm_ramp (mV), our own row | -20 to 20 | 2.37 | 2.35 | 1.71 | met |
| noise_figure_dsb (stretch) | at most 14 | | | | no bench yet |
| width and height (stretch) | at most 120 um | 137.66 x 154.91 um | | | missed, pending |
| reference after a 10 ms ramp (uA), goal 12 to 37 | | 27.88 | 28.45 | 27.98 | met |
| reference after a forced zero start (uA), goal 12 to 37 | | 27.89 | 28.45 | 27.99 | met |

The cmloop bench reads unity gain at 7.06, 5.24 and 9.44 MHz and a DC loop gain of 49.5, 48.4 and 51.0 dB at tt, ss_hot and ff_cold. The op and conv benches in the same run:

| corner | idd (mA) | S2D current (mA) | IFO (V) | S2D gain (dB) | RF pair gates (dB) |
|---|---|---|---|---|---|
| tt | 3.643 | 0.848 | 0.408 | 3.72 | 2.51 |
| ss_hot | 3.742 | 0.859 | 0.383 | 3.50 | 2.44 |
| ff_cold | 3.694 | 0.852 | 0.511 | 3.46 | 2.07 |

### Before the VSS mend and the S2D model

From `signoff run signoff/mixer.toml --only drc,lvs,pex,spec -v` on a clean clone of commit 5da0092, 2026-12-26 (signoff 1.6c, RC-extracted netlist, the corners of the specification, 55 minutes on eight cores). It is the whole block, from the single-ended RF pin through the S2D, the core and the D2S. Every binding row is met at every corner. The isolation figure is the worst of 30 mismatch samples at each corner, and the sample is named.

| row | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| conversion_gain (dB) | at least 6 | 7.33 | 6.74 | 7.50 | met |
| iip3 (dBm) | at least 0 | 6.88 | 6.51 | 6.46 | met |
| input_p1db (dBm) | at least -10 | -2.49 | -2.94 | -3.09 | met |
| supply_current (mA) | at most 4 | 3.69 | 3.80 | 3.73 | met |
| lo_if_isolation (dB) | at least 35 | 39.49 (sample 8) | 41.23 (sample 8) | 37.81 (sample 8) | met |
| if_bandwidth (MHz) | at least 100 | 152.2 | 132.2 | 183.2 | met |
| cm_phase_margin (deg), our own row | at least 60 | 86.83 | 87.96 | 85.44 | met |
| if_cm_ramp (mV), our own row | -20 to 20 | 1.97 | 1.83 | 1.46 | met |
| noise_figure_dsb (stretch) | at most 14 | | | | no bench yet |
| width and height (stretch) | at most 120 um | 135.66 x 154.91 um | | | missed, pending |
| reference after a 10 ms ramp (uA), goal 12 to 37 | | 27.87 | 28.41 | 27.98 | met |
| reference after a forced zero start (uA), goal 12 to 37 | | 27.86 | 28.41 | 28.00 | met |

The cmloop bench reads unity gain at 7.08, 5.19 and 9.53 MHz and a DC loop gain of 48.5, 47.0 and 50.5 dB at tt, ss_hot and ff_cold. The op bench in the same run:

| corner | idd (mA) | S2D current (mA) | IFO (V) |
|---|---|---|---|
| tt | 3.693 | 0.713 | 0.427 |
| ss_hot | 3.801 | 0.745 | 0.397 |
| ff_cold | 3.730 | 0.695 | 0.531 |

The S2D carries 0.71 mA at tt against 0.92 mA on the schematic. A DC operating point of the extracted netlist at tt shows why. The tails of the S2D and the D2S sit at the top of the right bias column, and their sources are 24 to 27 mV over the VSS pin, while the reference's diode device in the left column is 4 mV over it. Their return current runs down the right band's 0.42 um metal3 VSS vertical and along the ring's metal1 to the single pin, so each tail unit sees about 21 mV less gate drive than the reference and carries about 20 percent less. The same drop leaves the D2S short and IFO low. Commit f513dd7 mends it after that run. The right band's VSS vertical spans three slots (2.42 um of metal3), and a metal3 strap along the bottom joins both bands' VSS verticals, with cuts to the ring beside the pin. The tails then sit 2.7 mV over the reference at every corner (DC operating points of the extracted netlist), and the op and conv benches on the extracted netlist give the figures below, against 7.33, 6.74 and 7.50 dB before. The block grows 2 um wider, to 137.66 um. The current rose but the gain hardly moved, so the S2D's extracted loss lies elsewhere (After extraction).

| corner | S2D current (mA) | IFO (V) | idd (mA) | conv gain (dB) |
|---|---|---|---|---|
| tt | 0.845 | 0.416 | 3.643 | 7.43 |
| ss_hot | 0.857 | 0.390 | 3.742 | 6.79 |
| ff_cold | 0.849 | 0.515 | 3.693 | 7.47 |

These are `signoff sim signoff/mixer.toml op|conv --corner CORNER` on the views of commit f513dd7, 2026-12-26, before the S2D was re-sized.

### The half-width LO fault

The fault list plants MQ1 at half width in the netlist and the layout (tests/faults/quad_half_width.patch), which unbalances the quad. With the S2D in front we ran the isolation bench on that fault's extracted views with 30 samples (`signoff sim signoff/mixer.toml isolation --corner CORNER --samples 30` in a clean clone of commit 5da0092 with the patch applied, 2026-12-26). The row is not caught, though it comes within 0.14 dB at ff_cold:

| corner | worst with the fault (dB) | worst of the clean block (dB) |
|---|---|---|
| tt | 38.19 (sample 8) | 39.49 (sample 8) |
| ff_cold | 35.14 (sample 21) | 37.81 (sample 8) |

A half-width device moves the LO mostly to DC and 2 f_lo, so the f_lo line at IF still comes from the RF pair's offset, and the fault only cost 1.3 to 2.7 dB there.

After the VSS return was widened (commit f513dd7) and the S2D re-sized with its extracted node and source resistance (commit d33708e), the same runs at the 40 ps isolation step catch the fault at ff_cold (`signoff sim signoff/mixer.toml isolation --corner CORNER --samples 30` in a clone of commit 5788ec4 with the patch applied, and on the clean views of the same commit, 2026-12-26):

| corner | worst with the fault (dB) | samples under 35 dB | worst of the clean block (dB) |
|---|---|---|---|
| tt | 36.25 (sample 20) | 0 of 30 | not rerun |
| ff_cold | 33.48 (sample 20) | 2 of 30 | 40.39 (sample 15) |

The clean block's worst at ff_cold rose by 2.6 dB with the wider VSS return, and the fault now takes 6.9 dB from it, so the fault's pending row is gone. The CI run of commit 3380ba6 caught it: spec:lo_if_isolation read 33.48 dB at ff_cold sample 20, 2 of 90 values outside.

### The core before the S2D

From `signoff run signoff/mixer.toml --only drc,lvs,pex,spec` on a clean clone of commit e2df314, 2026-12-25, with the core alone driven from differential RF pins:

| row | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| conversion_gain (dB) | at least 6 | 4.42 | 3.88 | 4.77 | missed on the core alone |
| iip3 (dBm) | at least 0 | 10.60 | 10.32 | 9.72 | met |
| supply_current (mA) | at most 4 | 2.49 | 2.60 | 2.51 | met |
| lo_if_isolation (dB), worst of 30 samples | at least 35 | 44.06 (sample 9) | 45.61 (sample 9) | 42.28 (sample 9) | met |
| cm_phase_margin (deg), our own row | at least 60 | 85.39 | 86.02 | 84.51 | met |
| if_cm_ramp (mV), our own row | -20 to 20 | 2.95 | 3.10 | 2.16 | met |
| input_p1db (dBm), signoff sim, benches of commit 95ee780 | at least -10 | none | none | none | no level falls 1 dB on the core alone (Compression bench) |
| if_bandwidth (MHz), signoff sim, benches of commit 95ee780 | at least 100 | 173.6 | 150.7 | 207.4 | met (IF bandwidth bench) |
| noise_figure_dsb (stretch) | at most 14 | | | | no bench yet |
| width and height (stretch) | at most 120 um | 128.49 x 131.41 um | | | missed |
| reference after a 10 ms ramp (uA), goal 12 to 37 | | 27.86 | 28.42 | 27.97 | met |
| reference after a forced zero start (uA), goal 12 to 37 | | 27.60 | 28.68 | 27.94 | met |

On the extracted netlist the cmloop bench reads unity gain at 7.16, 5.36 and 9.50 MHz and a DC loop gain of 49.9, 48.9 and 51.1 dB at tt, ss_hot and ff_cold, a little under the schematic's.

The op bench on the same run:

| corner | idd (mA) | RF gates (V) | core current (mA) | IF sources (mA) | loads (mA) | reference (uA) | replica (uA) | QS1 (V) | IF common mode (V) | CMR (V) | CMG (V) | CMT (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.490 | 0.869 | 2.248 | 1.452 | 0.796 | 27.8 | 109.8 | 0.556 | 1.084 | 1.081 | 0.565 | 0.278 |
| ss_hot | 2.602 | 0.890 | 2.364 | 1.725 | 0.639 | 28.4 | 111.8 | 0.487 | 1.030 | 1.027 | 0.563 | 0.248 |
| ff_cold | 2.513 | 0.815 | 2.258 | 1.268 | 0.991 | 27.9 | 110.5 | 0.647 | 1.137 | 1.135 | 0.599 | 0.315 |

The core's figures on the extracted netlist, before the loop (the clean-clone CI run of commit dd61591) and after (the run above):

| core | corner | gain (dB) | IIP3 (dBm) | sum | idd (mA) | IF common mode (V) | quad DC over signal peak |
|---|---|---|---|---|---|---|---|
| first cut, before | tt | 1.94 | 9.57 | 11.51 | 2.06 | 1.011 | 1.29 |
| first cut, before | ss_hot | 1.21 | 7.25 | 8.46 | 2.14 | 0.746 | 1.48 |
| first cut, before | ff_cold | 2.34 | 8.48 | 10.82 | 2.11 | 1.199 | 1.20 |
| loop, after | tt | 4.42 | 10.60 | 15.02 | 2.49 | 1.084 | 1.45 |
| loop, after | ss_hot | 3.88 | 10.32 | 14.20 | 2.60 | 1.030 | 1.72 |
| loop, after | ff_cold | 4.77 | 9.72 | 14.49 | 2.51 | 1.137 | 1.23 |

The IF common mode before is IFP from the op bench. The quad ratio takes the signal peak at -10 dBm through the planned 4 dB S2D as the tool predicts it. Before, it is the tool's own figure for the first cut (design review DR10 gives 2.04, 2.35 and 1.90 for the core alone, which the 4 dB S2D divides by 1.58). After, the tool's figure is scaled by the extracted core current over the predicted one (1.124 against 1.177 mA a device at tt). The extracted gain is 1.3 to 1.8 dB under the prediction, and if all of that were lost transconductance the signal peak would fall with it, so the ratio at ff_cold lies between 1.23 and 1.51. The compression bench shows the quad is not starved there. At -6 dBm, which a 4 dB S2D would give the core for -10 dBm at the pin, the extracted core compresses 0.22 dB at ff_cold.

The sum at ss_hot is now 0.82 dB under tt's, where it was 3.05 dB under before, so the headroom rule holds after extraction as well as on the schematic (0.52 dB). The loop gave 2.5 dB of gain at tt and 2.7 dB at ss_hot, and 1.0 to 3.1 dB of IIP3, for 0.40 to 0.46 mA more current, most of it the larger RF pair's. The extracted gain at tt is 1.63 dB under the schematic's 6.05 dB, against an aim of 1.5 dB (pending row jarsize:wiring:gain_gap). On the core alone the gain row missed its 6 dB, and the S2D now gives the rest.

The block was then 128.49 x 131.41 um, over the 120 um stretch rows, because the PMOS array, the amplifier and the two Miller capacitors (24 um plates) were added on two sides. With the S2D and D2S it is 135.66 x 154.91 um, which stands in signoff/pending (jarsize:layout:size).

The planted faults are judged by the whole sign-off in CI, and their figures are in signoff/pending.
