Samtern
=======

Filterless class-D speaker driver for SKY130
--------------------------------------------

Samtern drives an 8 ohm micro-speaker with 50 uH in series straight from a 2.7 to 4.8 V cell, with
no output filter. Each half of the bridge has its own hysteresis self-oscillating loop, and the two
loops are coupled with a factor K of 0.1, so that at idle both outputs switch together and the
speaker sees a common-mode square wave with almost no differential ripple. With a signal the duty
of each side moves in opposite directions, and the speaker voltage takes three levels (ternary
modulation). The hysteresis window tracks the battery as VREF plus or minus 0.1 VBAT, with VREF at
half of VDD18, and each integrator takes its output through a divider referred to a tracked
battery midpoint, so the idle duty is 50 % and the idle frequency is set by the integrator's time
constant, not by the battery. The audio gain is 6 dB.

.. image:: idle_waveforms.png

Idle at 3.6 V and the typical corner: both outputs switch together, and the speaker current
carries only the short steps of the skew between them (``make plots`` on commit 0608289, on the
package).

Functions and modes
-------------------

.. list-table::
   :header-rows: 1

   * - Mode
     - Entered by
     - Behaviour
   * - Coupled (normal)
     - SYNC_OFF low
     - both loops locked in phase at idle, one loop delay apart; the speaker carries the audio
       signal and almost no idle ripple
   * - Coupling off
     - SYNC_OFF high
     - each mixer takes its own side's replica instead of the other's, the window is the same, and
       each loop runs at its own frequency; the speaker then carries the ripple of two free loops
   * - Supervisor's hold
     - VDD18 below about 1.4 V, or no bias current
     - HOLD, in the VBAT domain, turns both low-side switches on and both high-side switches off and
       resets both latches to the same state, so the speaker sees no DC while a supply is missing,
       and both sides leave the hold together and in phase
   * - Test mode
     - TEST high
     - the logic counts rising edges of OUTP (sensed as SENSE) over exactly 128 TCK periods and,
       16 periods later, sends the 8-bit count on TDO, MSB first, after a start bit of 1, one bit
       per TCK rising edge

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Description
   * - INP, INN
     - analog in
     - differential input, common mode VDD18/2 plus or minus 0.2 V, 40 k to a summing node and
       50 k to each integrator reference, about 15.4 k per pin for a differential signal
   * - OUTP, OUTM
     - power out
     - bridge outputs to the speaker
   * - VBAT, PGND
     - supply
     - battery and bridge ground
   * - VDD18, VSS
     - supply
     - 1.8 V control rail and its ground
   * - IBIAS
     - analog in
     - 10 uA reference current into the IP
   * - SYNC_OFF
     - static logic in
     - high disables the coupling; a weak pull-down (3.6 uA at tt when driven high) keeps an
       open pin low, with the coupling on
   * - TEST, TCK
     - logic in
     - test enable, 1 MHz tester clock
   * - TDO
     - logic out
     - framed test-mode count

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VBAT
     - 2.7 to 4.8 V
   * - VDD18
     - 1.71 to 1.89 V
   * - Temperature
     - -20 to 85 C
   * - IBIAS
     - 10 uA
   * - Load
     - 8 ohm in series with 50 uH
   * - TCK
     - 1 MHz
   * - Input common mode
     - VDD18/2 plus or minus 0.2 V
   * - Package
     - four bond wires each for VBAT and PGND, one each for VDD18 and VSS, about 1 nH and 50 mOhm
       each; PGND and VSS joined on the board; 1 uF of 10 mOhm at the battery pins

Supplies and decoupling
-----------------------

The bridge draws its gate and output charge at every edge, and both sides switch together at idle.
Each bridge side therefore carries 510 pF of thick-oxide decoupling between VBAT and PGND in series
with 1 ohm, and the control rail 500 pF between VDD18 and VSS in series with 1.5 ohm, which damp
the bond wires' ring near 225 MHz and 500 MHz. With four bond wires each for VBAT and PGND, the
die's VBAT to PGND stays within 3.35 to 3.82 V at 3.6 V, PGND moves against VSS by -0.11 to
+0.16 V at the output edges, and VDD18 stays within 10 mV of its pin (idle bench at tt). PGND and
VSS must be joined on the board only. At 4.8 V every transistor outside the modulator core, and the
core's rail, stays within the kit's operating limits: the gates of the g5v0d10v5 devices within
5.5 V of either diffusion where a channel forms, their drains within 10.5 V of their sources, and
every 1.8 V device within 1.95 V (rating margin below). An output overshoots its rail by a body
diode while the load current freewheels in the dead time, which puts up to 5.9 V from the bridge's
drain to the gate of the switch that is off.

Electrical characteristics
--------------------------

At VBAT = 3.6 V, coupling on, on the package, unless noted. The corners are tt (27 C, 1.8 V),
ss_cold (ss, -20 C, 1.71 V, passives high) and ff_hot (ff, 85 C, 1.89 V, passives low). The source
says where each figure comes from: the extracted core is the drawn modulator core, extracted and
simulated with the schematics of the bias, supervisor, drivers, bridge, sense stage and decoupling;
the model is the behavioural model characterised from block runs at the corner. The figures marked
ideal supplies were made before the package.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Typical
     - Over corners
     - Source and run
   * - Idle switching frequency
     - coupling on and off
     - 348.4 kHz
     - 289.5 to 429.8 kHz
     - extracted core, CI run of commit 0608289
   * - Idle frequency shift
     - VBAT 2.7 to 4.8 V
     - 0.73 %
     - at most 0.73 %
     - extracted core, CI run of commit 0608289
   * - Idle battery current
     - VBAT pin and VDD18 rail
     - 1.016 mA
     -
     - extracted core, CI run of commit 0608289
   * - Idle ripple current, RMS
     - six mismatch samples at tt
     - 0.48 to 2.22 mA
     -
     - extracted core, CI run of commit 0608289
   * - Idle edge skew
     - rising and falling edges
     - 1.11 degrees
     - at most 2.06 degrees
     - extracted core, CI run of commit 0608289
   * - Output offset, untrimmed
     - six mismatch samples at tt
     - -5.14 to 6.65 mV
     -
     - extracted core, CI run of commit 0608289
   * - Idle noise across the speaker
     - 3 to 20 kHz, ideal supplies
     - 2.29 uV
     - 0.34 to 8.54 uV over six mismatch samples
     - extracted core, ``make idlenoise`` on commit 856649a
   * - Gain
     - 10 kHz, 0.1 W level
     - 5.99 dB
     - 5.97 to 6.00 dB
     - extracted core, CI run of commit 0608289
   * - THD
     - 10 kHz, 0.1 W, last period
     - 0.232 %
     - 0.151 to 0.328 %
     - extracted core, CI run of commit 0608289
   * - THD with the inputs off centre
     - 10 kHz, 0.1 W, VDD18/2 plus or minus 0.2 V
     - 0.230 to 0.231 %
     -
     - extracted core, CI run of commit 0608289
   * - Input resistance
     - each pin, differential signal
     - 15.4 k
     -
     - design value of the window network
   * - Start-up time
     - from the last supply or the bias, three sequences
     -
     - at most 0.59 us
     - extracted core, CI run of commit 0608289
   * - Load current before switching
     - three start-up sequences
     -
     - at most 0.30 mA
     - extracted core, CI run of commit 0608289
   * - Recovery after clipping
     - 200 us of an input beyond full scale, ideal supplies
     - 16.6 us
     - 14.0 us at ss_cold
     - extracted core, ``make recovery`` on commit ddb2f18
   * - Test-mode count error
     - against the frequency times 128 us, coupling on and off
     -
     - at most 0.64 counts
     - extracted core with the logic, CI run of commit 0608289
   * - Rating margin
     - VBAT 4.8 V, idle and 0.1 W tone
     - 0.109 V (tone, tt)
     - at least 0.021 V
     - extracted core, CI run of commit 0608289
   * - THD+N
     - 1 kHz, 0.1 W, 20 Hz to 20 kHz
     - 0.0069 %
     - at most 0.0076 %
     - model, CI run of commit 0608289
   * - THD+N
     - 1 kHz, 0.1 W, 20 Hz to 20 kHz, ideal supplies
     - 0.0044 %
     -
     - extracted core, ``make thd1k`` on commit 187fe39
   * - SNR, unweighted
     - 20 Hz to 20 kHz, against 1 Vrms
     - 91.1 dB
     - at least 90.5 dB
     - model, noise estimated from .noise, CI run of commit 0608289
   * - Efficiency
     - 0.1 W, both supplies counted
     - 92.4 %
     - at least 91.6 %
     - model, CI run of commit 0608289
   * - Area of the modulator core
     -
     - 0.570 mm²
     -
     - drawn core, signoff/core.toml

The noise of this clocked circuit is an estimate from .noise of each integrator with its network
and op-amp, since ngspice has no periodic noise analysis and its devices are silent in transient.

Test-mode logic
---------------

The logic counts the rising edges of SENSE in a window of exactly 128 TCK periods that opens on the
first TCK rising edge that samples TEST high. The counter is clocked by SENSE, and the window flag
reaches it through two SENSE flip-flops, so the count is exact to one edge at each end. Sixteen
periods after the window closes, the count is sent on TDO after a start bit of 1, MSB first, one
bit per TCK rising edge, and TDO stays low before and after the frame. Above 255 edges the count
holds at 255. TEST low holds every flip-flop in reset with TDO low.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source and run
   * - Self-checking bench, 49 cases from 200 kHz to 3 MHz of SENSE
     - 0 failed checks
     - Icarus, CI run of commit abd9efd
   * - Unknown outputs on TDO after reset
     - 0
     - Icarus, CI run of commit abd9efd
   * - Worst setup slack, slow and fast corners, 5 % derate
     - 19.1 ns
     - routed block, CI run of commit abd9efd
   * - Worst hold slack, slow and fast corners, 5 % derate
     - 0.157 ns
     - routed block, CI run of commit abd9efd
   * - Router DRC violations
     - 0
     - routed block, CI run of commit abd9efd
   * - Die of the routed block, sky130hd
     - 4,253 um²
     - OpenROAD flow (``make flow``)

.. image:: tone_spectrum.png

Harmonics of the 10 kHz tone at the 0.1 W level, at tt on the extracted core (``make plots`` on commit 0608289).

.. image:: thdn_level.png

THD+N at 1 kHz over 20 Hz to 20 kHz against output power, from the model characterised at tt, at
2.7, 3.6 and 4.8 V, with the on-resistance of 3.6 V at every battery voltage (``make plots`` on commit 0608289).
Below 0.1 W the figure follows the noise floor of about 29 uV, and at 2.7 V the output clips at
0.4 W.

Limitations
-----------

With SYNC_OFF high the skew between the free loops drifts by up to 21.4 degrees over 60 us at
ff_hot on the package, beyond the 20 degrees that the project holds, because each side's period
depends on the current that the other side drives through the shared speaker and the switches'
on-resistance. At a modulation of 0.85 the integrator outputs reach the op-amps' rails at every
corner, so the op-amps leave their linear range at the rated output. Both stand on the open list
with their best figures.
