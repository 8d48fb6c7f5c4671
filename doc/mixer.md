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
| degeneration | RS1a-f, RS2a-f | 6 strips of res_high_po_5p73 L=0.75 in parallel a side |
| LO quad | MQ1-MQ4, units a-f | 6 units of W=5 L=0.15 a device (30 um) |
| loads | RD1, RD2 | res_high_po_1p41 L=2.85 to VDD |
| IF pole | CIF1a-b, CIF2a-b | two cap_mim_m3_1 plates of 25.62 um a node |
| RF coupling and bias | CR1, CR2, RB1, RB2 | cap_mim_m3_1 26.64 um; res_high_po_0p35 L=10.09 from VBRF |
| LO coupling and bias | CL1, CL2, RL1, RL2 | cap_mim_m3_1 23.57 um; res_high_po_0p35 L=10.09 from VBLO |
| LO bias divider | RV1a-b, RV2a-c | res_high_po_0p35 strips, 19.2 k over 40.8 k |
| constant-gm reference | MB1, MB2a-d, RREF, MB3, MB4 | nfet W=4 L=1 (1:4), res_high_po_0p69 L=9.06, pfet W=8 L=1 |
| start-up | MS1, MS2, MS3 | MS3 is a weak pull-up (pfet W=0.42 L=8), MS2 pulls its node down once the reference runs, MS1 kicks VP while it does not |
| replica | MB5a-d, MREP, RREPa-b, CB | 4 pfet units mirror 100 uA into one RF unit and two degeneration strips in series |

The replica is one RF unit with two strips in series, and each RF device is 12 units over 6 parallel strips, so the replica carries exactly 1/12 of a device's current at the same gate voltage. The RF units sit at a lower VDS than the diode-connected replica, and at L = 0.15 um channel-length modulation is strong (about 0.95 /V), so each RF device carries about 0.8 of 12 times the replica's current. The sizing models this.

## How the tool sizes it

The sizing follows the resistive approach of the reference thesis (CMOS Mixer Circuit for Frequency Conversion in 0.5 um Technology, appendix C, section II): the node voltages and the branch current are fixed at ss_hot, the corner with the least headroom, and each element's drop follows from them.

1. RF pair. The RF device is sized from its current at an overdrive of 0.2 V with square-law constants fitted to the kit's models at each corner. The degeneration is set at gm Rs = 0.25 and is never allowed under 0.2, and it is built from the fewest 5.73 um strips whose length stays at 0.5 um or more.
2. Quad. Each quad device carries half the RF current at balance at an overdrive of 0.2 V.
3. Stack at ss_hot. The RF device gets its VDSAT plus 0.1 V plus 50 mV, which sets the quad's source node and so the LO bias (a res_high_po divider from VDD). The quad gets its VDSAT plus 0.1 V plus the IF swing at -10 dBm, which sets the load drop and the load resistor.
4. IF pole. The IF capacitors place the pole at 180 MHz at tt. The tool checks at every corner that the pole stays above 110 MHz and takes at least 6 dB off the f_lo line.
5. Checks. At each locked corner it predicts the currents, the stack and the gain, and refuses a point that leaves a device out of saturation, gives an RF gate less than it needs, starves the quad (less than 1.3 times the signal peak at -10 dBm), or draws more than 3.9 mA. The planned S2D and D2S current (0.95 mA, 10 percent more at the extremes) is counted in that limit until those stages exist. It searches the RF current up to the 1.0 mA a device that the current plan gives the core, and keeps the point with the most worst-corner gain.

Predicted by the tool at each locked corner (core alone):

| corner | VDD (V) | RF device (mA) | block plus reserve (mA) | VDS RF (V) | VDS quad (V) | gain (dB) | IF pole (MHz) | quad DC over signal peak |
|---|---|---|---|---|---|---|---|---|
| tt | 1.800 | 0.912 | 2.953 | 0.397 | 0.456 | 3.84 | 180 | 2.04 |
| ss_hot | 1.710 | 0.918 | 3.065 | 0.331 | 0.281 | 3.14 | 153 | 2.35 |
| ff_cold | 1.890 | 0.961 | 3.149 | 0.493 | 0.534 | 4.42 | 214 | 1.90 |

The gain prediction takes the quad as a hard switch with 1.5 dB lost to the sine LO, and the RF gate divider of the coupling capacitor over the gate capacitance. IIP3 and P1dB are not predicted until the gm/ID tables exist.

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

The startup bench holds the reference to its range after a 10 ms VDD ramp and after a start from a forced zero-current state, with the LO off, at every corner. A slow ramp alone proves little. With MS1 removed from a copy of the schematic (commit 209a048), the ramp still started the reference at tt (24.3 uA) and ss_hot (24.7 uA) but not at ff_cold (10.6 pA), and the forced start stayed under 0.2 nA at all three corners.

## Stages still to come

The S2D stage will take the single-ended RF port, and the D2S stage will drive IFO from IFP and IFN. IFO is a test output for a high-impedance probe, AC-coupled, of 1 Mohm and 10 pF. A 50 ohm analyser is not a load it is meant for, because its 0.35 mA tail could give at most 17.5 mV peak into 50 ohm. At ss_hot the IF nodes sit near 0.8 V, which leaves the D2S pair's tail little headroom, so the D2S comes with an ifo bench that reads its gain from IFP/IFN and its swing at all three corners after extraction.

The noise bench will use a frozen-LO model. With the LO frozen the circuit does not convert, so a .noise run at the 20 MHz IF would see the RF gate bias resistors at 20 MHz, where each looks like 3.9 kohm at the gate instead of 3 ohm at 900 MHz, and report a noise figure above 16 dB. The model therefore takes the noise of the stages before the quad at 860 and 900 MHz, as current into the quad weighted by the LO phases, and only the quad and load noise at 20 MHz.

## Isolation against the hand formula

`tests/isolation_hand.test` plants 5 mV between the RF gates of a copy of the schematic, removes the IF capacitors and runs the isolation bench at tt. The bench reads 30.95 dB (a 17.0 mV line at f_lo) and 20 log(v_lo,diff / ((2/pi) Gm x 5 mV x R_out)) gives 31.74 dB, with Gm = 9.28 mS from the bench's own operating point and R_out = 526 ohm, the differential output resistance of R_D (934 ohm), r_o (1.37 kohm) and the 1 kohm load. The bound is 1 dB. The first version of the test took R_out per node, half the differential value, and read 6.8 dB apart. The formula's R_out was corrected and the bound stayed at 1 dB.

## Extraction

The cell is signed off with parasitics = "rc". Magic's resistance extraction runs on the whole cell, giving about 1150 fF and 1230 resistors of wiring.

The RC netlist first lost about 3 dB of gain and 0.5 mA of current against the schematic. Two causes were found by shorting the wiring resistors of chosen nets in the extracted tt netlist:

| wiring set to zero | gain (dB) | idd (mA) |
|---|---|---|
| none | 0.75 | 1.54 |
| SR1 and SR2 | 2.38 | 1.70 |
| VSS | 1.56 | 1.94 |
| SR1, SR2 and VSS | 3.28 | 2.24 |
| all | 3.44 | 2.07 |
| schematic | 3.84 | 2.08 |

The VSS port was a label on a capacitor jog in metal4, 38 um up the right-hand column, and the extraction took that label as the block's ground. The core's current reached it through single via stacks and 24.6 ohm of ring and column. Supplies now keep only their one pin, the metal1 ring tap under the core, which gave back 0.58 dB and 0.29 mA at tt.

The rest is in the extraction itself. Each source and drain of a W=5 nfet unit is joined to its contacts at one point, through a ladder of n+ diffusion along the gate edge. That reads 96.5 ohm, while the 14 contacts spread along the edge give about 18 ohm. Other widths read 92.7 ohm (W=1), 40.9 ohm (W=2.5) and 15.7 ohm (W=10), which no physical resistance does. As a second simulation we put series resistors on the source and drain of every W=5 unit of the schematic: 16 ohm gives 3.67 dB and 97 ohm 2.88 dB against 3.84 dB, and the current does not move. So about 0.8 dB of the extracted gain loss is this, and it stands in signoff/pending as a tool row.

The same effect spoils the op bench's RF device current on the extracted netlist. The node it probes as SR1 is one unit's source terminal, behind that unit's own terminal resistance, so `id_rf1_ma` reads low there. The load currents (`i_loads_ma`) give the core current.

## First sign-off figures

From `.ci/run` on a clean clone at commit 9a7c568, 2026-12-24, under `taskset -c 0,1` (signoff 1.6c, RC-extracted netlist, the corners of the specification):

| row | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| conversion_gain (dB) | at least 6 | 1.34 | 0.64 | 1.57 | missed, pending |
| supply_current (mA) | at most 4 | 1.83 | 1.94 | 1.81 | met |
| lo_if_isolation (dB), worst of 30 samples | at least 35 | 46.24 | 47.95 | 44.83 | met |
| iip3, input_p1db, if_bandwidth | | | | | no bench yet, pending |
| noise_figure_dsb (stretch) | at most 14 | | | | no bench yet |
| width and height (stretch) | at most 120 um | 119.01 x 117.32 um | | | met |
| reference after a 10 ms ramp (uA), goal 12 to 37 | | 23.96 | 24.46 | 24.09 | met |
| reference after a forced zero start (uA), goal 12 to 37 | | 23.53 | 24.54 | 23.67 | met |

The op bench on the same run:

| corner | idd (mA) | RF gates (V) | core current from the loads (mA) | reference (uA) | replica (uA) | QS1 (V) | IFP (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.832 | 0.852 | 1.640 | 23.9 | 95.3 | 0.469 | 0.975 |
| ss_hot | 1.944 | 0.870 | 1.758 | 24.4 | 96.9 | 0.381 | 0.680 |
| ff_cold | 1.809 | 0.801 | 1.606 | 24.0 | 96.4 | 0.577 | 1.198 |

The schematic gives 2.08 mA and 3.84 dB at tt. The gain row is far from its limit because the first cut has no S2D stage. The core alone was predicted at 3.1 to 4.4 dB, and the extraction takes 2.5 dB of that at tt (see Extraction).

DRC and LVS are clean (98 devices, 8 ports) and the cell is 13962 um2. Of the planted faults, the two layout faults fail LVS and the start-up fault fails its test. The quad device at half width in netlist and layout still meets the isolation row, as design review DR7 expected, and stands in signoff/pending with its margin.
