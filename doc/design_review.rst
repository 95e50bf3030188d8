Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and
the plan, as recorded in *Design review of the Samtern plan*. A second reading of the plan and the
specification added two cases (S1 and S2 below), which nobody had simulated. Each case is listed
with its fix and with the test or run that covers it. Where the covering part is not built yet, the
case stands on the pending list (signoff/pending) under that part.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Idle bench started exactly 180 degrees apart as a mirror image. Both sides cross within one
       loop delay, neither sees the other's edge, and the pair stays in anti-phase (skew 180
       degrees, ripple about 25 mA).
     - serious
     - The supervisor releases both sides together from one state. The idle, battery, tone and
       testmode benches start both latches low with the integrators about 135 degrees apart,
       never as a mirror image, and take figures over the last ten periods.
     - in_phase at every corner and idle_ripple under mismatch (idle bench), and the loop model's
       tests that a mirror start stays in anti-phase and a 135 degree start locks.
   * - 2
     - SYNC_OFF high at ff_hot, 3.6 V, with the mixer fed from VREF: window plus or minus 0.10
       VBAT, 484 kHz.
     - serious
     - SYNC_OFF feeds each mixer from its own side's replica, which keeps the window at plus or
       minus 0.11 VBAT in both modes. tau is set to 3.05 us (80 k and 38 pF).
     - idle_frequency with coupling 0 and 1 at every corner (idle bench), and the idle bench at
       seven crossings (*Records*, Crossings).
   * - 3
     - VBAT up first, or the bias absent: latches and level shifters keep opposite power-up
       states and 0.41 to 0.55 A flows through the speaker.
     - serious
     - The supervisor, in the VBAT domain, holds both low sides on and both latches reset until
       VDD is above about 1.4 V and the bias is present.
     - startup and startup_load in the three sequences, with the latches and level shifters
       started in opposite states (startup bench).
   * - 4
     - TEST rising within the setup or hold time of a TCK edge: the window opens a period late and
       an unframed count reads 88 or 22 for 44.
     - serious
     - A start bit of 1 precedes the count, MSB first, and the bench decodes from it.
     - test_count with coupling 0 and 1, TEST rising together with a TCK edge (testmode bench).
       logic_bench, with TEST 1 ns before, at and 1 ns after a TCK edge (``make logic``).
   * - 5
     - Bridge at the first guess of 6 mm and 2 mm: about 0.9 ohm a switch and 78 % efficiency.
     - serious
     - About 14 mm PMOS and 4.6 mm NMOS at L 0.5 um, sized from the kit's models.
     - bridge block bench at tt, ss_cold and ff_hot (design notes). efficiency (model), 92.4 % at tt
       and 91.7 % at ff_hot in the CI run of commit abd9efd.
   * - 6
     - Op-amp at 10 nV/rtHz, 20 MHz, 60 degrees and 150 uA cannot all hold.
     - serious
     - GBW 8 to 10 MHz, PMOS input pair of at least 3,000 um2 a device, long NMOS folding sinks,
       at most 150 uA.
     - opamp_noise block bench at tt and ff_hot (design notes), stability at every corner. snr (model),
       90.6 dB at tt and 90.1 dB at ff_hot in the CI run of commit abd9efd.
   * - 7
     - A DC input with OUTP's resistor on INP inverts the pair, and a magnitude-only gain passes
       it.
     - minor
     - OUTP's side takes INN and OUTM's side INP. The gain is the output's component in phase
       with the input.
     - gain at every corner (tone bench), and the gain test with an inverted output in
       tests/test_measure.py.
   * - 8
     - ss_cold, VDD 1.71 V, VBAT 4.8 V: TH- at 0.419 V, below the low comparator's planned 0.45 V.
     - minor
     - Common-mode ranges 0.38 to 0.74 V (low, PMOS input) and 1.06 to 1.42 V (high, NMOS input).
     - comparator block benches at the ends of the ranges at ss_cold and ff_hot (design notes),
       frequency_vs_battery at every corner.
   * - 9
     - 95 dB stretch at ff_hot needs both a quieter op-amp and a smaller R_F.
     - minor
     - None in this cut. The route is an op-amp of at most 5 nV/rtHz with R_F of at most 50 k.
     - snr_stretch, printed by the model and missed at every corner (91.0 dB at best, ss_cold).
   * - S1
     - Coupling makes crossover distortion. At 3.6 V, 1 kHz and 0.1 W the locked edges hold the
       output near zero until VC_P - VC_M has moved by 0.04 VBAT at each zero crossing, which
       would put about 0.14 % in each low odd harmonic.
     - serious, if it holds
     - Not built yet. The model must show 1 kHz THD+N with coupling and delay before the
       integrator order is fixed, and a second-order integrator (C_I split in two with a
       resistor from the junction to VREF) is the fix to try if it holds.
     - thdn (model): 0.0071 % at tt and 0.0078 % at ss_cold in the CI run of commit
       abd9efd, with the second-order integrator.
   * - S2
     - The test-mode reference taken from SENSE cannot see a SENSE that doubles or drops edges.
     - serious
     - The testmode bench takes the reference frequency from OUTP's VBAT/2 crossings, with a
       hysteresis of 0.2 VBAT, over the count window, and prints the absolute difference from
       the decoded count. The sense stage has hysteresis against ringing.
     - test_count (testmode bench), and the doubled-count test in tests/test_measure.py.

Review of the second-order integrator and of the first whole circuit
--------------------------------------------------------------------

The first whole circuit was reviewed on the transistors, as recorded in the same document
(findings 10 to 16). Each finding is listed with what was done and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Finding
     - Status
   * - 10
     - Idle frequency outside 260 to 480 kHz at the hot crossings with high passives.
     - Fixed. Each integrator has its own reference, the MIM halves were resized to centre the
       frequency on the drawn core, and the bridge and last driver stages are twice as wide. The
       crossings and the 50-sample run of the idle bench are in *Records*.
   * - 11
     - Large signals take the integrator op-amps out of their range.
     - Open after three attempts (design notes, Integrator overload at full modulation). The
       overload bench and the overload_margin row stand at every corner, with the row on the
       pending list and its best figure there. The recovery after clipping is recorded by
       ``make recovery`` (*Records*).
   * - 12
     - No distortion margin on the 10 kHz tone.
     - Fixed. tone_distortion is met at tt, tone_distortion_corners prints the THD at every
       corner, and the trade against 11 is in the design notes.
   * - 13
     - SYNC_OFF does not free the two loops.
     - Met at tt and ss_cold, open at ff_hot after three attempts (own references, the wider
       bridge with a clean start, the mirrored layout), and missed at five of the seven crossings
       (*Records*, Crossings). The free_loops row stands at every corner, with its ff_hot miss and
       the crossings on the pending list.
   * - 14
     - Idle battery current counted at the VBAT pin only.
     - Fixed. battery_ma is the VBAT pin's current plus the VDD18 rail's, and the idle bench
       prints both parts (idle_battery_current).
   * - 15
     - VC spans the op-amp's whole range at ss_cold and 4.8 V.
     - Open with 11, which covers it (overload bench at ss_cold).
   * - 16
     - The coupled edges put noise into the audio band at idle.
     - Fixed by the lowpass on the other side's edge in each mixer and a wider comparator_low
       pair (design notes, Idle noise from the coupled edges). ``make idlenoise`` on the extracted
       core gives 2.29 uV over 3 to 20 kHz without mismatch and at most 8.54 uV over six mismatch
       samples, against 16.9 to 107.5 uV before (*Records*, Idle noise).

Review of the integrators' own references
-----------------------------------------

A reviewer with only the specification, the plan and the change (each integrator op-amp taking
its non-inverting input from a divider of its own) worked cases by hand and in short simulations
of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 46

   * - No.
     - Failing case
     - Severity
     - Status
   * - R1
     - Each 10 k reference adds about 90 nV/rtHz a side at the output, and the SNR estimate falls to
       90.2 dB at ff_hot, so the 95 dB stretch row cannot be reached with it.
     - minor
     - Open with snr_stretch, which the model misses at every corner (90.1 dB at ff_hot).
   * - R2
     - Mismatch of the two-unit dividers gives about 12 mV sigma between the sides' references.
     - serious
     - Fixed. Each leg is nine units in a 3 by 3 group.
   * - R3
     - An older copy of the kit's rule deck has a 20 um MIM rule (capm.6) that the sign-off deck
       does not carry.
     - minor
     - The layout keeps the sign-off deck's rules. The older rule is not checked.
   * - R4
     - With coupling off, the speaker current through each switch's on-resistance reaches each
       integrator through its own feedback resistor, and pulls the free loops together over a
       range of about 0.5 % of tau.
     - minor
     - Covered by free_loops at every corner.
   * - R5
     - A VDD18 ramp of 1 us asks the integrators for a common-mode step after the release.
     - minor
     - Not fixed. The startup bench ramps in 10 us. A hold delay after the release is the fix
       if faster ramps must be met.

Review of the lowpass in the mixer
----------------------------------

A reviewer with only the specification, the plan and the change (the mixer's 0.125 pF across the
other side's leg moved to a 0.1 pF from U to VSS, and comparator_low's input pair from w 4 to w 16
um) worked it through a behavioural model of the two coupled loops of its own and short ngspice
runs of the mixer on kit parts. Nothing was run on the whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 46

   * - No.
     - Failing case
     - Severity
     - Status
   * - R6
     - The locked skew now grows with the window difference between the sides, by about 0.9 ns
       for each millivolt. In the reviewer's model at tt with a 40 ns loop delay, 37.5 mV of
       window difference gives 10.1 degrees, where the flat mixer gives 5.2. The model gives 6.3
       to 7.4 degrees over its own samples at tt, against 1.29 to 4.96 on the transistors.
     - serious
     - Seen on the transistors. In the 50-sample run of the idle bench at tt the skew reaches
       9.36 degrees in sample 16 against the 10 degree row (*Records*). Held by in_phase and
       idle_ripple, but with little margin in the tail. A shorter step response of the other
       side's X (10 to 20 ns) or a wider comparator_high pair is the fix to try.
   * - R7
     - The mixer's comment gave the lowpass as 40 ns, set by the 0.1 pF. The step reaches half
       its size in about 60 ns, set mostly by the 320 k leg's own capacitance.
     - minor
     - Fixed in the comment.

The reviewer found the rest sound: the compensation of VC's path to within 2 % at the capacitor
corners, the added ramp delay of 3.9 ns against 3.1, K at the switching frequency within 2 % of
its DC value, locking up to 94 mV of window difference, the frequency with SYNC_OFF high, and
comparator_low's headroom at 1.71 V.

Review of the drawn core, the model and the logic, and of the level-switched coupling plan
-----------------------------------------------------------------------------------------

The drawn core, the model, the layout, the logic and the documents were read at commit 6a8a8a9,
and the plan's new sections against the specification, as recorded in the same document (findings
17 to 36). The package, the measurement holes, the input common mode and the smaller items are
done. The rest stands on the pending list under the keys named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Finding
     - Status
   * - 17
     - Comparators at 26.3 and 17.9 ns on the drawn core, offset sigma 7.6 and 9.9 mV.
     - Open (comparator_delay).
   * - 18
     - The skew's mismatch tail reaches 9.36 degrees at tt and 11.1 at ss_cold and 2.7 V.
     - Open (skew_tail).
   * - 19
     - The model's idle-pattern noise cannot fail.
     - Open (model_idle_noise).
   * - 20
     - The model's op-amp is one pole; a missing net counts as 0 F; unit counts typed in.
     - Open (model_opamp). The references' mismatch is now computed from the cell's netlist.
   * - 21
     - layout/reduce.py drops the dummies and grounds the couplings between the sides; R_T one
       unit a side, off the axis.
     - Open (reduced_netlist).
   * - 22
     - The 10 kHz tone at 0.1 W with both inputs 0.2 V off VDD18/2 has 1.26 to 2.45 % THD.
     - Fixed. Each side's reference takes 50 k from each input pin and follows the input common
       mode by 2/7 (design notes, The input common mode). input_common_mode holds the tone's THD at
       tt at both ends of VDD18/2 plus or minus 0.2 V.
   * - 23
     - The reset test sees only TDO and the count, and ``make logic`` exits 0 on failed checks.
     - Open (reset_registers).
   * - 24
     - The datasheet quotes the six CI samples; the design notes read as a log.
     - Open (datasheet_mismatch).
   * - 25
     - The core has 0.163 mm2 of empty area.
     - Open (core_area), for when the power stage is drawn.
   * - 26 to 31
     - The level-switched zero, the AUTO mode, the hold and the level detector of the plan.
     - Not built (level_detector, level_hold, auto_mode).
   * - 32, 33
     - comparator_high's wiring and the offsets that set the skew.
     - Open with 17 and 18.
   * - 34
     - A battery record in which 4.8 V never switches passes; the skew reads rising edges only.
     - Fixed. Every figure of benches/measure.py must be finite, and skew_deg pairs rising and
       falling edges one to one and reads 180 degrees on unequal counts (tests in
       tests/test_measure.py).
   * - 35
     - No package: PGND and VSS one node, the 1 uF on the die, no decoupling of the IP's own.
     - Fixed. Every whole-circuit bench runs on the package of benches/board.spice with the
       bridges' and the control rail's damped decoupling (design notes, The package and its
       decoupling). rating_idle and rating_tone hold every transistor outside the core, and the
       core's rail, within the kit's limits at 4.8 V at every corner. free_loops was rerun on the
       package (design notes, Loops coupled with SYNC_OFF high).
   * - 36
     - res_xhigh_po in the supervisor, SYNC_OFF floating when open, size reasons missing, no wire
       estimate from the core to the drivers.
     - Fixed. res_high_po, a weak pull-down on SYNC_OFF in the window cell, a reason beside every
       driver, supervisor and sense device, and 100 fF on QP and on QM.

Review of the references that follow the input common mode and of the on-die decoupling
---------------------------------------------------------------------------------------

A reviewer with only the specification, the plan and the change (the references' 50 k legs from
both input pins, the package with the bridges' and the control rail's decoupling, the pull-down on
SYNC_OFF) worked it through by hand and in short ngspice runs on kit parts of its own. Nothing was
run on the whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 46

   * - No.
     - Failing case
     - Severity
     - Status
   * - R8
     - The summing node follows the common mode, 57 mV above VDD18/2 at the range's end. At ss,
       -20 C and 1.71 V a 3,000 um2 lvt pair of L 5.5 um or more leaves its tail out of saturation.
     - serious for a long pair
     - The pair is 3,000 by 1.5 um, short enough (reviewer's runs: 0.18 V for the tail at W/L 1000/3).
       The tone at ss_cold with the inputs 0.2 V up gave 0.331 % THD on the drawn core (ideal board,
       commit 4614fd5).
   * - R9
     - The noise budget leaves out the references, which reach the output with the same gain of 7.
     - minor
     - Counted by the model's .noise runs, which include each reference with its pin legs
       (snr, 91.1 dB at tt). snr_stretch stays out of reach with resistive references.
   * - R10
     - 50 pF with 1 ohm on the control rail leaves a ring with a Q of about 5.7 against the two
       bond wires.
     - minor
     - Fixed. 500 pF with 1.5 ohm (decap cell).
   * - R11
     - The MOS decoupling's channel resistance is missing from the model.
     - minor
     - The fingers are 10 um, where the channel adds 0.1 to 0.3 ohm beside the 1 ohm drawn in
       poly, and the damping is the poly's.
   * - R12
     - A pull-down of 0.42 by 20 um fails the kit's ss parameter check.
     - minor
     - Fixed. 0.42 by 16 um, which converges at ss_cold.

The reviewer found sound the 2/7, the cancellation at any VBAT, the input resistance of 15.4 k per
pin for a differential signal, the mismatch of the new legs (0.054 % sigma of duty for 0.2 V of
common mode), the coupling of the free loops through the new legs with the inputs driven, the
package's resonance near 225 MHz with a Q of about 2.2, the decoupling's 505 to 510 pF over the
corners, the start-up with VDD18 absent, and the pull-down's glitch immunity. It found that a bare
limit of 5.5 V on the gate-to-drain voltage would flag the freewheeling bridge falsely, and the
rating figures judge the gate against 5.5 V only in the polarity that forms a channel.
