Design review of the mixer plan
===============================

These are the faults that reviews of the plan found before design work, with the fix we took and where it is exercised. "First cut" marks what the first-cut mixer (RF pair, quad, loads, constant-gm bias, no S2D or D2S yet) does now. "Waiting" names the later part that will cover it. Every waiting item also stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - The S2D's diode loads leave its outputs near 0.8 V, too low to bias the degenerated RF pair, and its offset reaches the quad.
     - blocking
     - RF gates coupled through cap_mim_m3_1 and biased from a degenerated nfet replica through res_high_po of 10 kohm or more.
     - First cut: the coupling and replica are built (CR1, CR2, RB1, RB2, MREP). The op bench prints each RF gate's voltage and current at the three corners. Unit case ``refuse-gate`` refuses a gate 10 mV short of its need. The S2D itself is waiting for the S2D stage.
   * - DR2
     - Gain plus IIP3 is fixed by the core's output intercept, so S2D gain cannot close both rows, and the tailed-pair IIP3 formula is 3 to 7 dB off.
     - blocking
     - Budget written as the core's sum (11 at tt, 6 at ss_hot). g1 and g3 of one degenerated device from ID(VGS).
     - The sizing takes g1 and g3 of one degenerated device from the gm/ID tables, steps the degeneration up until the core's IIP3 meets what the target needs behind the planned S2D, and prints the chain's gain and IIP3 with that S2D. ``tests/predict.test`` holds gain, IIP3, their sum and the current to ngspice on the schematic at tt, for the sized mixer and the bare core at two currents and two degenerations: gain within 0.4 dB, IIP3 within 0.7 to 3.1 dB (two cases past the 3 dB aim, listed). The two-tone bench gives the extracted core's sum: 15.02 at tt and 14.20 at ss_hot with the IF common-mode loop (11.51 and 8.46 on the first cut).
   * - DR3
     - A large load with a deep bleed leaves the quad less DC current than the signal peak, and the IF clips near -25 dBm.
     - blocking
     - Each quad pair keeps 1.3 times the peak signal current at -10 dBm and at the two-tone peak, at every corner. No bleed in the first cut.
     - First cut: the sizing checks it at each corner (``quad_x`` in its table). Unit case ``refuse-quad``. The p1db bench is waiting.
   * - DR4
     - A (VDD - VGS)/R reference rises 1.27 to 1.38 times at ff_cold, pushing the block over 4 mA.
     - serious
     - Constant-gm reference with start-up. The tool predicts the current at each corner, with the planned S2D and D2S current held in reserve, and refuses more than 3.9 mA.
     - First cut: op bench at ff_cold and ss_hot, startup bench at every corner. Unit case ``refuse-current``.
   * - DR5
     - A fitted-line IP3 reads high inside the slope window and hides the planted divide-by-3.
     - serious
     - Reported IIP3 is the lowest per-level value; fitted slopes only accept or refuse.
     - ``jarsize::ip3`` reports the lowest per-level value and uses the fitted slopes only to accept or refuse. Its unit cases in tests/ip3.test cover slopes 1 and 3, 2.6 and 2.8, each window edge and just past it, and the lowest level in both orders. The twotone bench passes its tones through it. The IP3 routine dividing by 3 is planted twice: ``ip3_divide`` must fail the unit test ``ip3-thesis``, and ``ip3_divide_row`` must fail spec:iip3. By hand on the extracted netlist it read -4.98 to -5.69 dBm against a clean 8.98 to 10.04 dBm.
   * - DR6
     - The f_lo line at IF comes from the RF pair's DC offset, and the IF pole that guards it was not budgeted.
     - serious
     - AC-coupled RF gates, common-centroid RF pair and degeneration, IF pole placed on purpose (180 MHz at tt, at least 6 dB at 880 MHz).
     - First cut: isolation bench, 30 samples at each corner. ``tests/isolation_hand.test`` holds the bench to the hand formula with 5 mV planted and no pole. Since the IF common-mode loop it misses by 1.38 dB against 1 dB and is a listed miss (doc/mixer.md, Isolation against the hand formula).
   * - DR7
     - A half-width quad device leaks about 40 uA at f_lo, which the IF pole may bring under the line, so the fault may not fail the row.
     - serious
     - The fault entry stays. If it meets the row, its miss is listed with the simulated margin.
     - First cut: ``quad_half_width`` fault entry, run by ``signoff run`` at every corner with 30 samples. It meets the row, worst 39.92 dB against 35 dB (clean worst 46.99 dB) on the gm/ID-sized mixer, so it stands in signoff/pending with that margin.
   * - DR8
     - With the pole above 3 GHz no IF point falls 3 dB, and interpolation finds nothing.
     - serious
     - Pole placed on purpose. The ifbw bench prints the highest IF as a lower bound where nothing falls 3 dB.
     - The ifbw bench reads 173.6, 150.7 and 207.4 MHz at tt, ss_hot and ff_cold on the extracted netlist, each a crossing and none a lower bound. ``tests/crossing.test`` covers ``jarsize::crossing`` with no crossing, a step exactly at the drop and 1e-6 dB short of it, and ``tests/stepped_post.test`` the lower-bound line of the post script (doc/mixer.md, IF bandwidth bench).
   * - DR9
     - About 200 ngspice runs on the extracted netlist take 75 to 90 minutes on 2 cores.
     - serious
     - Isolation window of 10 LO periods, every deck states tstep and tmax.
     - First cut: doc/runtime.md records each step and bench. The whole CI run, with 189 ngspice runs on the extracted netlist (90 of them for the quad fault), took 16 minutes on 2 cores.

   * - DR10
     - The quad check takes the signal through the core's gain alone, while the S2D's gain also reaches the quad, so a core that passes may starve its quad once the S2D is in front.
     - blocking
     - The signal peaks at -10 dBm and at the two-tone peak, and the IF swing, go through the planned S2D gain (rule s2d_gain_db) and the core's. The core takes more of the gain from R_out through the IF common-mode loop, and the S2D is planned at 4 dB.
     - Unit cases ``quad-s2d-8db`` (the first-cut core behind an 8 dB S2D is refused at every corner), ``quad-s2d-none``, ``quad-chain-scaling`` and ``refuse-quad-worst``. The sizing prints the quad ratio through the S2D at each corner (1.31 at ff_cold, the least). The p1db bench with the S2D in place is waiting for the S2D stage.
   * - DR11
     - A diode-loaded S2D of 7 to 8 dB leaves its tail no headroom at ss_hot.
     - blocking
     - res_high_po loads for the S2D, planned at 4 dB.
     - Waiting for the S2D stage (pending row ``jarsize:s2d``). The plan's 4 dB is what the sizing counts in the quad check and in the IIP3 the core needs.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - case
     - failing case
     - what we did
     - status
   * - 1
     - IFO has no stated load and no bench, so a D2S with no headroom at ss_hot could ship dead while every row passes.
     - The D2S plan in doc/mixer.md now states IFO's load (an AC-coupled high-impedance probe of 1 Mohm and 10 pF) and its gain from IFP/IFN, and asks for an ifo bench at all three corners after extraction.
     - Not built yet (the D2S stage). Pending row ``jarsize:d2s``.
   * - 2
     - A short VDD ramp can start the reference through coupling alone, hiding a weak or miswired start-up device.
     - startup bench: a 10 ms VDD ramp and a start from a forced zero-current state, LO off, at every corner, with our own goals on the reference current.
     - Fixed in the first cut. The case held: with MS1 removed, a 10 ms ramp still started the reference at tt and ss_hot, while the forced start stayed at zero at every corner. The op bench at ss, -40 C and 1.71 V then showed the first start-up wiring holding the reference off, so MS1 now sinks VP to ground. ``tests/startup_crossing.test`` runs the startup bench at both crossings, and the fault ``startup_into_vn`` must fail it (doc/mixer.md, Start-up and the corner crossings).
   * - 3
     - The Rs search may stop at zero, so the degenerated pair disappears and the quarter-degeneration fault changes nothing.
     - The sizing builds the degeneration from res_high_po strips, which cannot be zero, and refuses gm Rs under 0.2 (unit case ``refuse-degeneration``).
     - The floor holds. The ``degeneration_quarter`` fault (24 strips a side in place of 6) does not fail the iip3 row: it reads 8.71, 4.83 and 7.84 dBm at tt, ss_hot and ff_cold against a clean 10.04, 9.13 and 8.98 dBm, so it stands in signoff/pending with those figures.
   * - 4
     - A frozen-LO .noise at the 20 MHz IF sees the RF path at 20 MHz, where the gate bias resistors look large, and reports a noise figure several dB high.
     - The noise model to build takes the stages before the quad at 860 and 900 MHz as current into the quad, weighted by the LO phases, and only the quad and load noise at 20 MHz.
     - Not built yet (the noise bench). Pending row ``mixer:spec:noise_figure_dsb``.

Review of the IF common-mode loop
---------------------------------

The loop was read by a reviewer with no part in it, on commit a0adb2b, with its benches run on the schematic. The sizing has moved since (sources at gm/ID 7, a 12-unit quad), and the figures below say which sizing they come from.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - case
     - failing case
     - what we did
     - status
   * - L1
     - At DR12's worst crossing (ss, 125 C, 1.71 V, low passives) the constant-gm reference rises to about 46 uA and the core current with it, because the loop now lets the core carry 1.2 mA a device. The reviewer read 4.36 mA for the core alone at commit a0adb2b.
     - Op bench at that crossing on the committed schematic (ngspice outside signoff, 2026-12-25): idd 4.21 mA, core 3.84 mA, reference 46.3 uA, with the IF common mode held at 1.027 V. At ff, 125 C, 1.71 V with high passives: 2.34 mA.
     - Open, pending row ``jarsize:crossings:current``. The supply_current row is judged at the locked corners only, where it is met, but the block as built, with the S2D and D2S, fails supply_current at this crossing (over 4 mA on the extracted netlist of commit 4c4c399).
   * - L2
     - The amplifier's tail MA5 and input MA1 have little VDS over VDSAT at ss_hot. The reviewer simulated 0.019 V for the tail there, and the tail is in triode at the crossing of L1. Widening MA1 to MA4 to W=16 gave at least 0.111 V in simulation, but the sizing's own model then refuses the point, and the layout's IFP/IFN jog does not fit at those sizes.
     - The sizing prints the margins of MA1, MA2 and MA5 at every corner and refuses MA2 under 0.1 V (unit case ``refuse-loop-devices``). At the committed sizing it predicts 0.008 V for MA1 and -0.116 V for MA5 at ss_hot.
     - Open, pending row ``jarsize:loop:amp_headroom``. The loop still settles and keeps its phase margin at the three corners, so the effect is a lower loop gain, not a failed loop. The amplifier sits between CMG, held near 0.57 V by the sources' VSG, and ground, so the IF common mode only moves the squeeze. With cm_fraction at 0.64 in place of 0.60 the sizing predicts 0.070 V for the tail at tt and -0.041 V at ss_hot, and MA2 falls to 0.023 V and is refused (sizing report, 2026-12-25). A fix needs a higher CMG (sources at a higher gm/ID, against L5) or another amplifier.
   * - L3
     - The cmloop unit cases did not reach the phase unwrap, so a wrapped reading (+323 degrees for an unstable loop) could pass.
     - Unit case ``cmloop-unwrap``: 60 dB with poles at 1 kHz, 100 kHz and 100 kHz must read -36.6 degrees at 200 kHz. A copy of the margin routine without the unwrap reads 323.4 degrees and fails it.
     - Fixed. No gain margin is read by the bench.
   * - L4
     - Voltage injection at MA1's gate is exact only while the gate's impedance is far above the sense node's, which holds below about 100 MHz, and the bench reports no gain margin.
     - The reviewer's Middlebrook run at commit a0adb2b read 86.2, 86.8 and 85.5 degrees at tt, ss_hot and ff_cold, against 87.0, 87.5 and 86.5 from the bench, and gain margins of 31.8, 33.2 and 30.3 dB.
     - Recorded. The crossing lies near 8 MHz, where the injection holds.
   * - L5
     - The PMOS sources add noise at the IF nodes. The reviewer estimated about 32 percent of the white output noise from them at gm/ID of about 8.6.
     - None yet. The noise bench does not exist.
     - Open, part of pending row ``jarsize:noise``.
   * - L6
     - The tool's unity-gain frequency is about 30 percent above the bench, because it leaves out CMG's own capacitance (the source gates) and the sense strings' load on CMS.
     - ``tests/cmloop_hand.test`` holds the tool's prediction at tt to the bench within a factor of 1.5, with its ratio check tested just past 1.5 in both orders. At the committed sizing: 10.0 MHz predicted, 7.71 MHz on the bench, 1.30 times.
     - Within its bound. The estimate stays as it is.
   * - L7
     - ``loop-hold`` checks that the predicted IF common mode is the divider's share of VDD, which the prediction sets by construction, so the case cannot fail. The ``if_cm_ramp`` row reads the IF common mode after a ramp with the LO off only.
     - ``tests/cmloop.test`` and the op bench's ``v_if_cm`` and ``vcmr_v`` give the simulated IF common mode at each corner; the start-up bench's error is about 2 mV.
     - Open. ``loop-hold`` stays as a check of the prediction's arithmetic only. A row on the IF common mode with the LO running is not written yet.
   * - L8
     - The MIM area of the block grew to about 5100 um2, and the conv gain of the core alone at ss_hot on the schematic (5.58 dB at commit a0adb2b) is under the 6 dB row.
     - The gain row waits for the S2D stage, which the plan gives 4 dB.
     - Open under ``mixer:spec:conversion_gain``.
