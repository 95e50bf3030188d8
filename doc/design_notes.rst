Design notes
============

Each note records a design failure that was met, its cause and its fix. Figures name the run that
made them.

Crossover distortion of the coupled loops
-----------------------------------------

With the first-order integrator of the plan, the behavioural model gave a THD+N of 0.29 % at
1 kHz, 0.1 W and 3.6 V with coupling on, against the 0.1 % limit, with the third, fifth and
seventh harmonics at about 0.13 % each (``python3 model/behavioural.py crossover``). The cause is
the coupling itself. Near each zero crossing of the signal the two sides' edges stay locked
together until the difference of the two integrator outputs has moved by 0.04 VBAT, so the
output hangs near zero for a while at every crossing.

The fix is a second-order integrator. Each integrator capacitor is split into two 76 pF halves
in series (38 pF in series, as before), with 10 k from their junction to ground. The second
integration raises the loop gain in the audio band and pulls the locked edges apart within a
few periods. The same run gave 0.025 % with the second-order network, and the idle frequency
moved from 357 to 350 kHz. The resistor goes to VSS and not to VREF, because its current of
some tens of microamperes at the switching frequency would swamp the 100 k reference divider,
and the junction only carries AC. The case stays open on the thdn row until the model of the
whole circuit is built.

Midpoint amplifier with no phase margin
---------------------------------------

The first stability run gave only 9 to 12 degrees of phase margin on the midpoint loop at tt,
ss_cold and ff_hot, while both integrator loops had 64 to 71 degrees (stability bench). The
feedback divider has 64 k at NTM, and the input pair of the op-amp, sized for 1/f noise, puts
about 12 pF there, a pole near 200 kHz inside the loop. A 10 pF capacitor across the 80 k
feedback leg cancels it, and the next stability run at tt gave 73.6 degrees on the midpoint loop
and 66.0 on the integrators.

Op-amp noise and bandwidth
--------------------------

Long NMOS folding sinks put about 9.8 nV/rtHz on the input by themselves, even at the kit's
longest bin (L 20 um), because of the NMOS 1/f noise. The folding sinks are poly resistors
instead, with the cascode gates biased from a resistor replica so that the cascode currents
follow current ratios and not the resistor corner. The cascodes are lvt NMOS, which have about a
third of the 1/f noise of the standard device. A class-A PMOS output stage left its second pole
below the loop's unity-gain frequency within 150 uA, and a cascode-Miller scheme flattened the
gain above 3 MHz, so the output is class AB with plain Miller compensation and nulling resistors.
The PMOS cascodes of the top mirror ran out of drain voltage at ff_hot (0.02 V) and were replaced
by 15 k of degeneration. The noise bench gives 9.13 nV/rtHz at tt and 11.16 at ff_hot, where
the pair's thermal noise grows with temperature; the 10 nV/rtHz budget is missed at ff_hot, and
the binding snr row is judged on the model.

The integrator bench needs a DC path across the capacitors for its operating point. A 100 Mohm
resistor multiplied 0.1 mV of offset by about 9000 and railed the output, so the benches use a
1 MH bench-only inductor, which is open above a few hundred hertz.

Comparator chatter and trip point
---------------------------------

The first comparator output rose, fell 0.3 ns later and rose again, because the EN signal
switched the second stage's current while the input was only about 2 mV past the threshold. EN
now switches only the first stage's tail boost, and a small hold keeps the output from falling
back while EN is low. The second stage's current is set by a replica branch of the first stage,
so the trip point follows the process. With a fixed sink, comparator_high's PMOS sat in triode at
balance and took 11 to 12 ns at ff_hot. Single mirror devices of different widths gave currents
20 to 45 % off, from narrow-width effects, so the mirrors are unit devices. comparator_low at
0.38 V of common mode had its input pair in triode with a standard NMOS load, which took 14 ns at
ff_hot; lvt NMOS loads and the input bodies on VDD fixed it. Every comparator delay now lies
between 2.1 and 6.2 ns at the ends of the common-mode ranges at tt, ss_cold and ff_hot
(comparator block benches).

Bridge on-resistance
--------------------

The planned 14 mm PMOS and 4.6 mm NMOS gave 0.46 and 0.44 ohm at tt and 0.50 ohm at ff_hot,
over the 0.4 ohm budget, because of the kit's rdsw and the loss of mobility when hot. The bridge
is 19.2 mm and 6.4 mm at L 0.5 um, which gives 0.33 and 0.32 ohm at tt, 0.30 and 0.28 at
ss_cold, and 0.37 and 0.36 at ff_hot at 0.1 A (bridge block bench). At 2.7 V the PMOS has
0.43 ohm at tt. The gate charge is about 152 pC a cycle a side at 3.6 V.

Dead time and the supervisor
----------------------------

The first driver had about 1 ns of dead time, because the gate sensing and the taper were too
fast. An RC of about 50 k and 130 fF on each sensed gate, acting on the turn-on direction only,
gives 4.0 to 8.8 ns over the corners and battery range (driver block bench). The first
supervisor released HOLD at a VDD of 0.92 V, because its VDD inverters followed the rail in
subthreshold. HOLD is now pulled down straight from two current comparisons, a thin PMOS with
its gate at VSS against a bias sink and a bias mirror against a leaker, which release at 1.31 to
1.42 V over the corners (supervisor block bench). Its output RST and an internal node rst were
one net, since SPICE names ignore case, and HOLD stayed low with the bias removed until the
internal node was renamed.

A kit nfet_01v8 of w 0.42 and l 20 um with every terminal at 0 V gave a NaN operating point at
ss_cold. w 0.5 um works. The kit's models also stop at L 20 um.

With the bridge and the drivers' last stages twice as wide, the startup bench at ff_hot with the
bias late gave 12.4 mA of load current before switching, against the 10 mA row (CI run of commit
9fc7b9e, and ``signoff sim signoff/samtern.toml startup --corner ff_hot --at sequence=2``). A
copy of that run which saved the supervisor's and side p's driver nodes showed the cause. HOLD's
pull-up was a long PMOS with its gate at PGND, which conducts only once VBAT passes its threshold,
and the two inverters after it then need VBAT above theirs. HOLD stayed below 0.15 V until VBAT
reached 1.15 V. At ff_hot the driver's own gates already worked at about 0.8 V, and side p's level
shifter, started leaning to the high side, turned its PMOS on from 4.5 to 5.1 us at a VBAT of
0.9 to 1.1 V, which put 12 mA into the speaker's inductance. The pull-up is now a 1.5 Mohm
res_high_po of 0.35 by 1,500 um, which has no threshold, so held follows VBAT from the first tens
of millivolts and HOLD is asserted by a VBAT of 0.8 V. (It was first a res_xhigh_po, which loses
its temperature coefficient in ngspice.) The release falls at a VDD of 1.31 to 1.42 V, and the
supervisor draws 2.2 to 2.6 uA from VBAT once released (supervisor block bench at tt, ss_cold and
ff_hot on commit 81a12a4). On the package, the load current before switching is 0.27 to 0.30 mA
over the three sequences at tt (``signoff sim signoff/samtern.toml startup --corner tt``).

Spurious latch flips in the simulator
-------------------------------------

The first whole-circuit runs showed short pulses on the outputs, once in 50 us at 2.7 V and many
times in the tone bench, where they gave a THD of 7 % (battery and tone benches at tt). Every
pulse began with a latch that changed state within one time step while its comparator input
stayed far from the threshold, in the same step in which the other side's bridge switched. No
input can cause that. With steps of up to 5 ns the implicit integration is close to a DC
solution, where the latch has two stable states, and the large Newton updates of the switching
bridge can carry its nodes into the other one; the latch nodes hold so little charge that the
truncation-error test does not reject the step. Gear integration alone left the flips in place.

The tone deck at tt was also run outside signoff, stopped at 100 us, with each setting below, and a
short script counted the latch flips that had no comparator decision within 30 ns before them. The
script and these runs are not part of the project.

.. list-table::
   :header-rows: 1

   * - Settings
     - Flips
     - CPU time
   * - Gear, reltol 1e-3, maximum step 5 ns
     - 76
     - under 230 s
   * - the same with trtol 1
     - 3
     - 412 s
   * - the same with chgtol 1e-16
     - 4
     - 405 s
   * - Gear, reltol 3e-4, KLU, maximum step 5 ns
     - 3
     - 272 s
   * - Gear, reltol 1e-4, maximum step 5 ns
     - 0
     - 523 s
   * - Gear, reltol 1e-3, maximum step 1 ns
     - 0
     - 483 s
   * - Gear, reltol 1e-3, KLU, maximum step 2 ns
     - 0
     - 272 s

Every whole-circuit bench therefore runs with Gear integration and KLU (set once in the
configuration) and a maximum step of 2 ns. The noise bench goes back to the sparse solver,
because KLU breaks .noise.

Integrator overload at full modulation
--------------------------------------

With a DC input at a modulation of 0.85 (INP - INN = 1.53 V at 3.6 V), both integrator outputs
leave the op-amp's linear range on every cycle. The overload bench gives VCP at the upper rail
and VCM at the lower one at tt, ss_cold and ff_hot, a margin of -267.2, -249.7 and -267.1 mV to
the range that ends 0.25 V inside each rail. The pair switches at 62.2, 53.9 and 73.3 kHz. The
low frequency is not a result of the rails. The 0.36 A in the load drops about 0.1 V across each
switch, and the loop raises the duty of the switches to a modulation of about 0.91 to make up for
it, so the long phase lasts about 17 us. The junction M integrates the small current of the
long phase, and R_Z turns it into a current that drives VC away from the next threshold for half
the long phase less R_Z·(C_A + C_B). VC then passes the window by about the window times the long
phase over 4·R_Z·(C_A + C_B), 2.8 times the window at 3.6 V.

The loop model now has the op-amp as a single pole with its rails, the pair's 10 pF on the summing
node, the thresholds as levels, VDD18 as a parameter, and the outputs fed back after their
on-resistance drop. At tt it takes the 9.0 MHz loop unity gain of the opamp_loop bench and 11 ns
from U crossing TH+ to the OUTP edge. The delay was measured in a copy of the idle deck that saved
the inner nodes, which is not part of the project. The model then gives 335.9 kHz at idle,
6.04 dB and 1.30 % THD at 10 kHz, and VC at the rails at 67 kHz with the DC input, against
334.4 kHz, 6.02 dB, 0.96 % and 62.2 kHz on the transistors. The idle period does not imply a loop
delay near 53 ns, as was thought. The op-amp's finite gain-bandwidth, with the noise gain of 7,
lowers the integrator's gain by 4 % and adds about 18 ns of lag at each edge, and that accounts
for most of the period beyond 0.88·tau.

VC depends on the network only through the series capacitance and the time constant
R_Z·(C_A + C_B). The split of the halves sets only the junction's swing and the op-amp's output
current, and the window is tied to the series capacitance by the idle frequency. The model's
figures for each candidate are below, with the margins at 1.71 V and the other figures at 1.8 V.
Recovery is given with 0.1 % capacitor mismatch, because the exactly symmetric model stays in
anti-phase after clipping.

.. list-table::
   :header-rows: 1

   * - Network
     - Zero
     - Margin at 2.7, 3.6 and 4.8 V
     - Highest linear modulation, 3.6 V
     - Idle
     - THD at 10 kHz
     - THD+N at 1 kHz
     - Recovery
   * - 76 pF halves, 10 k, window 0.11 VBAT (now)
     - 105 kHz
     - -151, -249, -250 mV
     - 0.77
     - 335.9 kHz
     - 1.30 %
     - 0.044 %
     - 31 us
   * - 76 pF halves, 6.7 k
     - 157 kHz
     - -249, -250, -250 mV
     - 0.68
     - 330.8 kHz
     - 0.91 %
     - 0.031 %
     - 46 us
   * - 76 pF halves, 20 k
     - 52 kHz
     - 165, 16, -167 mV
     - 0.85
     - 341.3 kHz
     - 1.79 %
     - 0.082 %
     - 23 us
   * - 76 pF halves, 30 k
     - 35 kHz
     - 253, 136, -20 mV
     - 0.88
     - 343.5 kHz
     - 2.17 %
     - 0.118 %
     - 26 us
   * - 76 pF halves, 40 k
     - 26 kHz
     - 279, 170, 25 mV
     - 0.89
     - 344.2 kHz
     - 2.21 %
     - 0.145 %
     - 29 us
   * - 114 and 57 pF, 8.9 k
     - 105 kHz
     - -153, -249, -250 mV
     - 0.77
     - 333.3 kHz
     - 1.26 %
     - 0.043 %
     - 31 us
   * - 85.5 pF halves, 20 k, window 0.098 VBAT
     - 47 kHz
     - 246, 125, -32 mV
     - 0.87
     - 343.3 kHz
     - 2.14 %
     - 0.101 %
     - 16 us
   * - 85.5 pF halves, 36 k, window 0.098 VBAT
     - 26 kHz
     - 317, 221, 94 mV
     - 0.90
     - 345.7 kHz
     - 2.51 %
     - 0.165 %
     - 29 us

Every network that keeps VC linear at 3.6 V adds about half a percent or more to the THD at
10 kHz, and one that keeps it linear at 4.8 V also breaks the specification's 0.1 % THD+N at
1 kHz. A lower zero also raises the idle frequency, by 2.5 % at 26 kHz. The window cannot widen to
pay for the THD, because at 4.8 V and 1.71 V the idle swing of VC already reaches the edge of the
linear range. The transistors confirm the trade. The 20 k and 40 k runs had R_Z changed in the
window cell for the run only, and all but the 40 k run at ss_cold used an overload deck of 100 us
instead of 120 us.

.. list-table::
   :header-rows: 1

   * - R_Z
     - Corner
     - Overload margin
     - Frequency at m = 0.85
     - THD at 10 kHz
     - Gain
   * - 10 k
     - tt
     - -267.2 mV
     - 62.2 kHz
     - 0.96 %
     - 6.02 dB
   * - 10 k
     - ss_cold
     - -249.7 mV
     - 53.9 kHz
     - 1.30 %
     - 6.04 dB
   * - 10 k
     - ff_hot
     - -267.1 mV
     - 73.3 kHz
     - 0.69 %
     - 6.01 dB
   * - 20 k
     - tt
     - -74.8 mV
     - 50.0 kHz
     - 1.49 %
     - 6.04 dB
   * - 20 k
     - ss_cold
     - -48.0 mV
     - 45.9 kHz
     - not run
     - not run
   * - 40 k
     - tt
     - 182.5 mV
     - 54.1 kHz
     - 1.79 %
     - 6.06 dB
   * - 40 k
     - ss_cold
     - 154.4 mV
     - 48.0 kHz
     - not run
     - not run

On the transistors the frequency at m = 0.85 falls as the zero is lowered, and the margin is
smaller than the model's, by 139 mV at tt and 64 mV at ss_cold with 20 k, and by 32 and 16 mV
with 40 k (the model at 1.8 and 1.71 V). At each output edge VREF also
steps by 10 to 20 mV at tt (the same copy of the idle deck), which adds about 40 mV to the swing of
VC at idle over the model's.

The distortion is the coupling's. With each side's own X in its mixer (coupling off), the model
gives 0.06 to 0.09 % at 10 kHz at any of these zeros. The network is therefore left as it was,
which holds the 10 kHz THD row and the idle frequency (334.4 kHz at tt), and the overload_margin
row stands open. Keeping VC linear needs the crossover distortion removed by other means, for
example a coupling that is released with the signal level, after which the zero can go down to
26 kHz.

A modulation above 1 leaves the outputs in opposite states and the integrators at opposite rails.
That is a mirror image, and the pair returns from it in anti-phase. After 200 us at a modulation of
1.2, the transistors left anti-phase within 12 us and switched in phase at the idle frequency
18.2 us (tt) and 18.6 us (ss_cold) after the input returned, against 20 us. The margin is small,
and mismatch that slows the escape from anti-phase can use it up.

The figures came from ``python3 model/behavioural.py trade`` (``make trade``), ``make recovery``,
and ``signoff sim signoff/samtern.toml BENCH --corner CORNER --out build/FOLDER`` for the overload,
tone and idle benches, the idle bench with ``--at coupling=1 --samples 0``.

Loops coupled with SYNC_OFF high
--------------------------------

With SYNC_OFF high each mixer takes its own side's replica, and the two loops should run free. The
idle bench with coupling 0, started about 135 degrees apart, showed instead that the skew shrank
by 4.6 degrees a period at tt and that the sides locked within 2 degrees at ff_hot (idle bench at
each corner, ``skew_drift_deg`` below). The idle deck of that run was copied and run with ngspice
outside signoff, at tt and ff_hot, with one candidate path cut at a time and everything else
left as it was. The copies and the short script that took the phase of each OUTM rising edge
against OUTP's are not part of the project. The change of skew is in degrees a period, fitted
from the second whole period until the sides come within 10 degrees.

.. list-table::
   :header-rows: 1

   * - Path cut
     - tt
     - ff_hot
   * - none
     - -4.61
     - -5.94
   * - own TH+ and TH- dividers for side M
     - -4.39
     - -5.56
   * - own midpoint amplifier and network for side M's R_T and replica
     - -4.58
     - -5.90
   * - ideal VBAT and VDD18 at the pins
     - -4.41
     - -5.66
   * - own VREF divider for each of the three op-amps
     - -1.94
     - -1.53
   * - the same with the midpoint network or the supplies cut as well
     - -2.01, -1.76
     -
   * - speaker removed
     - -2.69
     - -4.29
   * - own VREF for each op-amp and speaker removed
     - +0.20
     - +0.06
   * - the fix below and speaker removed
     - +0.02
     - +0.23

Two paths carry almost all of it. The first is VREF. The three op-amps shared one divider of 100 k.
An integrator's input differential follows the slope of its output, so at every edge of its side the
tail of its input pair steps by a few millivolts, and the pair's gate capacitance of about 25 pF
drags VREF along by about 4 mV, which the 100 k then takes microseconds to restore. The other
integrator holds its summing node at that VREF, so each edge of one side moved the other side's
integrator. Each integrator now has a reference of its own in the window cell, two 20 k units and
10 pF, and the midpoint amplifier keeps the 100 k divider. The reference's noise is then no longer
common to both outputs, and it reaches each output with the noise gain of 7, so a 100 k source would
add about 285 nV/rtHz a side against the 96 nV/rtHz of the side's own resistor network. The 10 k
source adds about 90 nV/rtHz for 45 uA a side, which lowers the SNR estimated from the noise budgets
of *Samtern architecture* (Budgets) from about 92.7 to 90.7 dB at tt. Neither SNR figure is a
simulation. A single stiff divider for both integrators keeps the noise common, but it still leaves
a quarter of the coupling at 5 k (-0.69 degrees a period with the speaker removed, tt), and all
three op-amps on one stiff divider ran the sides 5 % apart in frequency.

The second path is the speaker. Its current flows through the on-resistance of each side's switch
(0.33 ohm), and each integrator takes its feedback from its own output, so each side's period
depends on the current that the other side drives. With the sides 100 degrees apart that current is
about 25 mA. To first order each period then changes by R_on times the current averaged against the
side's own output state, over VBAT/2, which is about 0.25 % and close to the 2 degrees a period that
remains. A bridge twice as wide cut it to -0.73 at tt. This path belongs to the bridge-tied load and
is not removed, so the free_loops row misses its 20 degrees at every corner and stands on the
pending list. About 8 to 14 degrees of each figure also come from the first whole period, in which
the loops are still settling from the bench's start (seen with the speaker removed).

The figures with the fix, from ``signoff sim signoff/samtern.toml idle --corner CORNER --at
coupling=0 --samples 0`` and the same with ``coupling=1``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - skew_drift_deg, coupling 0, before
     - 88.1
     - 54.2
     - 80.9
   * - skew_drift_deg, coupling 0, after
     - 50.9
     - 43.2
     - 47.0
   * - frequency_khz, coupling 1, before and after
     - 334.4, 340.9
     - 277.7, 280.7
     - 407.5, 420.1
   * - skew_deg, coupling 1, after
     - 1.21
     - 1.12
     - 1.25
   * - ripple_ma, coupling 1, after
     - 0.37
     - 0.44
     - 0.29

The idle frequency rose by 1 to 3 % because each integrator's own step on its reference is now
smaller. The stability bench gives 65.0 degrees on the integrator loops at tt (66.0 before) and
60.4 at ff_hot, and the window block bench gives the same window and coupling factors as before.
Under mismatch (six samples at tt, coupling 1) the ripple is 0.35 to 0.48 mA and the offset -7.0 to
5.3 mV.

Two further changes brought the drift with coupling 0 under 20 degrees. The bench's start left the
summing nodes and the references wherever the resistor network put them at the operating point,
so both integrators railed at the first step and the first whole period settled by 8 to 14 degrees.
The idle start now sets SP, SM, VREFP, VREFM and VREF to VDD18/2 as well. On the schematic this
alone gave 27.0 degrees at tt and 38.0 at ff_hot. The speaker path was then cut in half with a
bridge twice as wide, 38.4 mm of PMOS and 12.8 mm of NMOS, and the last stages of both gate
drivers doubled with it. On the schematic (``signoff sim signoff/samtern.toml idle --corner CORNER
--at coupling=0 --samples 0 --schematic``) the drift became 13.6 degrees at tt and 17.4 at ff_hot.
At ss_cold the start leaves the sides near anti-phase, where the load pulls neither way, and the
drift was 1.6 degrees. The bridge block bench gives 0.17 and 0.16 ohm at tt, 0.15 and 0.14 at
ss_cold and 0.18 and 0.18 at ff_hot, with 216 and 87 pC of gate charge at 3.6 V. The driver block
bench gives a delay of 3.3 and 4.4 ns (2.4 and 3.3 ns before) and 5.3 and 7.1 ns of dead time at
tt, 6.3 and 8.5 ns at ss_cold and 4.6 and 5.9 ns at ff_hot. The idle battery current at tt rose
to 1.00 mA, 0.36 mA of it at the battery pin. The load still locks free loops whose frequencies
differ by less than a few tenths of a percent, which is the bound that remains.

On the package the drift at ff_hot is 25.6 degrees (idle bench with ``--at coupling=0``, ff_hot),
against 28.5 on the ideal board, and the paths were tried again on scratch copies of that run. With
each output taking its own half of the speaker to a stiff VBAT/2 instead of the other output, the
drift fell to 1.97 degrees, and with the bridge back at 19.2 and 6.4 mm it rose to 39.0 degrees.
The supply and ground wires therefore add no coupling that shows, the shared speaker through the
switches' on-resistance is the path that remains, and the doubled bridge is still what the figure
needs.

Simulating the drawn core
-------------------------

Magic writes every gate stripe of the drawn core as a transistor of its own. The op-amps' input
pairs alone come to 720 fingers, and the whole extraction to 1,192 transistors and 5,283
capacitors. The idle bench on it took 13 min 54 s at tt against 1 min 30 s on the schematic, which
would have put CI's simulations near 700 CPU-minutes. layout/reduce.py therefore turns Magic's
netlist into the one that the benches simulate. Fingers of one model, length and finger width on
the same four nets become one device with nf fingers, which BSIM4 evaluates per finger as before
and whose mismatch is drawn once from the whole area. This alone gave 3 min 40 s and the same
frequency within 0.03 %. Dummies, whose drain, gate and source are one net, are left out as LVS
leaves them out, and a coupling capacitor under 1 fF between two signal nets becomes one of the
same value from each net to ground. A 10 us profile of the idle deck at tt then took 23 s against
45 s with the fingers joined alone and 18 s on the schematic, with the same number of time points
within 5 %. signoff accepts the reduced netlist as the core's extraction (``extracted`` in the
configurations) after matching it against the schematic.

Phase margin of the drawn op-amps
---------------------------------

The loops cannot be broken inside the flat extraction of the core, so the stability bench takes
the window and the op-amps as their own drawn blocks, extracted and reduced by make extract. On
them the integrator loops have 50.1 degrees at tt, 48.5 at ff_hot and 54.4 at ss_cold, against
65.0, 60.4 and 66 on the schematic, with their unity gain down from 8.8 to 7.3 MHz at tt. The
worst crossing is ff_hot_low (ff, 1.71 V, 85 C, low passives) with 48.3 degrees (``signoff sim
signoff/records/sweeps.toml stability --corner CORNER --samples 0``). Each folding node of the
drawn op-amp carries about 0.75 pF of wiring to the tail and to the other input, on top of the
drain junctions of its 120 input fingers, and the folding pole moves toward the unity gain. The
margin meets the 45 degree limit with 3 degrees to spare at the worst point, and misses the plan's
60 degree budget at tt. A first estimate with the core's whole net loads placed to ground gave 42
degrees at tt, but most of the summing node's 4.2 pF and of VC's 3.7 pF is the fringe between
the capacitor plates, which lies across the integrator halves and not to ground.

The two sides of the drawn core as mirror images
------------------------------------------------

On the first drawn core the free_loops row missed by far, with 35.6 degrees at tt and 29.2 at
ss_cold against 16.1 on the schematic. A copy of the idle deck with the speaker replaced by
1 Mohm, run with coupling 0 as a bench of a scratch configuration, showed that the two sides were
not the same loop. With no load the skew still drifted 18.0 degrees over the record at tt, and
after 30 us side p's period was 2849.5 ns and side m's 2857.5 ns, 0.28 % apart. In the extraction
VCP had 3624.9 fF in all against VCM's 3670.7, the summing nodes 4044.6 and 4085.1 fF and the
integrator junctions 6692.5 and 6728.9 fF. Nets of either side had up to 42 fF to VTM, 25 fF to
THH and 16 fF to VREF, and unequally, because the shared resistor units sat between the units of
the two sides, the midpoint op-amp and its trunks lay on side m, and each side's lines and buses
had other neighbours than its twin's.

The core is now drawn as two mirror images about its vertical axis, with everything shared on
the axis or in mirrored halves.

- Each side's resistor units sit in a row of their own. The left half holds every side resistor
  in four blocks p, m, m, p, each block the mirror of the one beside it, and then the reference
  strings. The right half mirrors the left with the sides exchanged, a dummy parts every two
  units of different sides, and fourteen dummies lie under the trunks. Side p's chains are
  numbered from left to right and side m's from right to left, so that every node has its twin
  at the mirror place.
- A line of one half shares its track with its twin's line in the other half. A line that
  crosses the axis has a track of its own, side p's before side m's, with VSS on both sides, and
  the shared lines lie outermost.
- The shared chains have a row of their own below the integrator array, where no side trunk
  reaches, and each chain's units lie side by side with the odd threshold pieces at its end.
- VREF's, NTM's, THH's and THL's capacitors are each two halves, mirrored. The SYNC_OFF inverter
  is two fingers on the axis, and each side's coupling gates lie under its own trunks, with XP's
  and XM's buses between VSS buses.
- The integrator array turned half a turn is itself with the sides exchanged, and every side
  trunk starts below it, so that both sides' trunks have the same length.
- In the channel each side's tracks lie on its own half below a VSS shield, and the shared tracks
  lie above it, each reaching as far on one side of the axis as on the other. The midpoint op-amp
  stands 10 um from both side op-amps and drops only onto shared tracks.

``python3 layout/couplings.py build/extracted/core.spice --mirror`` lists each capacitance of a
net of one side that differs from its twin's by more than 0.5 fF and 0.5 %, and ``--shared`` the
capacitances from either side to THH, THL, VTM, VREF and NTM. The largest of each, before and
after, are below. A net inside a resistor chain is named by its count of units to each end.

.. list-table::
   :header-rows: 1

   * - Twin capacitances, side p and side m
     - Before (fF)
     - After (fF)
   * - VCP in all
     - 3624.9, 3670.7
     - 3665.75, 3665.69
   * - SP in all
     - 4044.6, 4085.1
     - 4124.66, 4124.62
   * - integrator junction to VSS
     - 974.9, 1013.3
     - 1022.54, 1022.76
   * - INN to VSS
     - 45.3, 16.3
     - 37.06, 37.04
   * - SP to VCP
     - 309.7, 335.5
     - 340.89, 340.86
   * - node next to INN to VTM
     - 0.2, 23.5
     - 0.17, 0.18
   * - XP to VDD
     - 19.2, 2.7
     - 5.76, 5.73
   * - SP to VREF
     - 0.7, 16.4
     - 0.22, 0.22
   * - largest difference of all
     - 45.8 (VCP in all)
     - 0.88 (VREFP in all, 1428.9 and 1429.7)
   * - differences over 0.5 fF and 0.5 %
     - 138
     - 0

.. list-table::
   :header-rows: 1

   * - Side to shared net
     - Before (fF)
     - After (fF)
   * - XP, XM to VTM
     - 42.4, 30.7
     - 17.77, 17.76
   * - UP, UM to THH
     - 25.0, 24.9
     - 3.93, 3.93
   * - node next to INP to VTM
     - 23.5
     - 0.18
   * - SM to VREF
     - 16.4
     - 0.22
   * - VREFM to THL
     - 8.4
     - 0.17
   * - UP, UM to THL
     - 6.6, 6.8
     - 4.06, 4.06

XP's 17.8 fF to VTM is almost all the capacitor between them in the replica divider. A lone
14 um capacitor of the kit, drawn by the same script and extracted by itself, gives 16.95 fF
between its plates beside the device. UP's and UM's couplings to THH and THL, 3.9 and 4.1 fF,
lie mostly inside their comparators, whose inputs they are.

Each integrator's reference is three strings of three 20 k units a leg, still 20 k a leg, so that
VREFP and VREFM match as nine units a leg. (Its pin legs of 50 k, which make the source 7.1 k, came
later, in The input common mode below.) Each string's units lie side by
side. In the left half side p's two upper strings lie next to the trunks and its lower string
outermost, with side m's three strings between, so that the centroids of side p's two legs, and
by the mirror side m's, lie a third of a string apart.

The figures, from ``signoff sim`` on a scratch configuration that names each extraction (the
no-load copy as a bench of its own), at coupling 0 unless given:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - no load, tt: skew_drift_deg
     - 18.0
     - 3.1
   * - no load, tt: periods of p and m after 30 us (ns)
     - 2849.5, 2857.5
     - 2858.4, 2859.1
   * - skew_drift_deg, tt
     - 35.6
     - 18.2
   * - skew_drift_deg, ss_cold
     - 29.2
     - 16.0
   * - skew_drift_deg, ff_hot
     - 38.7
     - 28.4
   * - coupling 1, tt: frequency_khz, skew_deg, ripple_ma
     - 349.9, 1.73, 0.48
     - 349.8, 1.88, 0.46
   * - coupling 1, ss_cold
     - 291.2, 1.83, 0.57
     - 291.1, 1.80, 0.57
   * - coupling 1, ff_hot
     - 426.6, 2.08, 0.45
     - 426.2, 2.08, 0.44

With no load the sides now differ only while they pull on each other. After 30 us the side that
started ahead ran slower, by 0.025 % when side m started ahead and by 0.062 % in a copy of the
deck that started side p ahead, so the difference follows the start and not the side. The
schematic gives the same kind of figure with no load, 3.0 degrees of drift and periods 0.07 %
apart at tt. The drift of that no-load copy was 0.7 degrees on an extraction made before XP's and
XM's buses in the coupling select were put between VSS buses, 3.1 on the final one and 2.2 with
side p started ahead, although the two extractions differ by under 1 fF.

With the speaker the load still pulls the free loops together by about 1 degree a period at tt, as
on the schematic, and the free_loops row holds at tt and ss_cold. At ff_hot each side's period
varies from one period to the next by up to 17 ns on the final extraction (22 ns before), against
9 ns on the schematic, and the drift came to 14.9 degrees on the earlier extraction, 28.4 on the
final one and 12.2 on the schematic. That row stays on the open list.

The stability bench on the extracted window and op-amp blocks gives 50.6 degrees on both
integrator loops and 60.7 on the midpoint loop at tt, and 49.0 and 58.7 at ff_hot, against 50.1
and 48.5 before. The core grew from 0.481 mm² to 585 by 973 um, because the shared chains have a
row of their own and the small capacitors a second row. With the references' pin legs it is 585 by
974 um, 0.570 mm².

Idle noise from the coupled edges
---------------------------------

The idle noise record (idlenoise bench, 400 us at tt, speaker current times 8 ohm after 60 us) gave
16.9 uV over 3 to 20 kHz without mismatch and 42.5 and 107.5 uV with two mismatch samples, rising
with frequency, against about 22 uV over the same band from the 168 nV/rtHz of thermal noise that
the budgets of *Samtern architecture* (Budgets) give. At idle the differential output is nothing but
the skew between the two outputs' edges, so the noise lies in the pattern of those skews.

A copy of the idle deck run for 200 us, which saved the mixer, threshold, comparator and latch
nodes, and a short script that took every edge from it, showed the cause. Neither is part of the
project. The leader's output edge steps the follower's U by K/(1 + K) times 0.2 VBAT, 65 mV, within
a nanosecond or two. A follower inside that gap is captured, and its comparator decides 1.3 to 1.6
ns after the leader's output edge with 62 to 76 mV of overdrive, whatever its gap (0.1 ns more for
each millivolt of gap, where its own ramp takes 1.9 ns a millivolt). Its latch and driver take 5.0
to 5.8 ns more, and the skew is 8.7 ns. During the skew the follower's VC runs on while the leader's
turns back, so the follower's lag on the next ramp is a fixed amount less its lag on this one.
Fitted from each rising edge to the next falling edge, the next lag is 16.4 ns less 1.08 times this
one. Nothing pulls the lag back, and any difference between rising and falling edges drifts it until
it passes through zero and the other side leads. Without mismatch the leader changed at 33 % of the
edges. With mismatch the comparator offsets gave each kind of edge its own leader (side P led 76 %
of the rising edges and none of the falling ones in sample 1), and the loops made up the duty error
by changes of leader. Each change between a rising and a falling edge leaves 2 VBAT times the skew
of differential area. The edge areas alone, taken as impulses through the speaker, give 12.0 and
16.2 uV in the 10 to 15 and 15 to 20 kHz bands of the record without mismatch, against 17.1 and 19.7
uV of speaker current, and 44 and 62 uV against 33 and 40 uV in sample 1.

A smaller skew only scales the areas, and a side that leads on both kinds of edge by a threshold
offset drops out of the drift from one period to the next. A copy of the idle deck with side M's K
raised to 0.12 (its 320 k leg at 253 k, its own-X leg unchanged) made P lead most edges, but the
falling skew still alternated between about 6.6 and 10.5 ns, and the noise over 3 to 20 kHz rose to
123 uV.

The fix takes the other side's edge into U through a first-order lowpass, so that the follower's U
closes its gap at a rate comparable to that of its own ramp. It then decides later in proportion to
its gap, and its lag no longer carries over from edge to edge. The mixer's 0.125 pF across the 320 k
leg moves to U and VSS, sized so that VC still reaches U flat (40 k times the capacitor across it
equals 400 k times the one to VSS), and K is unchanged at DC (window block bench, k_other 0.1013).
The first attempt used 2.5 pF and 0.25 pF, 100 ns. In the window cell with ideal sources (a short
deck that is not part of the project), U took 109 ns to reach half of the 65 mV step and 288 ns to
reach 90 %, because the 320 k leg's own capacitance adds to the RC. The next lag became 10.2 ns plus
0.25 times the last from a rising to a falling edge, and 6.5 ns plus 0.62 times the last from a
falling to a rising edge, and in 200 us the leader did not change once, with or without mismatch.
The pull-in was slow, however, and with six mismatch samples the skew reached 8.6 degrees, because a
follower whose comparators sit 30 to 40 mV late needs most of 60 ns to close the gap. The second
attempt kept the 1 pF across the 40 k and put 0.1 pF from U to VSS, 40 ns, which reaches half the
step in 62 ns and 90 % in 166 ns. The third attempt added a wider input pair to comparator_low (w 16
instead of 4 at l 0.35), whose offset sigma falls from 15.6 to 10.1 mV over 20 samples
(comparator_offset bench) while its delay stays within 3.5 to 5.9 ns at the ends of its common-mode
range at tt, ss_cold and ff_hot, against 4.0 to 6.3 ns before. In copies of the block benches a
wider or longer pair put 2 to 3 ns on the delay of comparator_high, and larger mirrors as well took
it past 14 ns, so comparator_high is left as it was. The third attempt is kept. Without mismatch its
skew is 13.2 ns on both kinds of edge, the next lag is 5.1 ns plus 0.47 times the last from a rising
to a falling edge and 11.9 ns plus 0.20 times the last from a falling to a rising edge, and the
leader did not change in 200 us. In 60 us of each of the six mismatch samples one side led every
edge once the start had settled (by 37 us in sample 1), with mean skews of 8 to 44 ns.

.. list-table::
   :header-rows: 1

   * - Attempt
     - noise_uv without mismatch and in samples 1 and 2
     - skew_deg without mismatch and over six samples
     - ripple_ma without mismatch and over six samples
     - frequency_khz, coupling 1 and 0
     - skew_drift_deg, coupling 0
   * - Before
     - 16.9, 42.5, 107.5
     - 1.13, 1.14 to 1.33
     - 0.40, 0.34 to 0.47
     - 341.4, 345.2
     - 48.0
   * - 100 ns lowpass
     - 4.7, 6.2, 9.6
     - 2.50, 2.95 to 8.58
     - 0.58, 0.99 to 2.43
     - 340.6, 344.6
     - 46.9
   * - 40 ns lowpass
     - 5.3, 4.6, 9.2
     - 1.77, 1.92 to 5.59
     - 0.47, 0.71 to 1.50
     - 340.3, 344.6
     - 44.6
   * - 40 ns lowpass, wider comparator_low pair (kept)
     - 3.9, 4.9, 7.2
     - 2.15, 1.29 to 4.96
     - 0.50, 0.51 to 1.45
     - 340.4, 344.5
     - 47.2

Each figure is at tt, and noise_uv is in microvolts over 3 to 20 kHz. The kept circuit at the other
corners and on the other benches:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Kept
   * - ss_cold, frequency_khz, skew_deg and ripple_ma, coupling 1
     - 281.4, 1.07, 0.48
     - 280.3, 1.86, 0.64
   * - ff_hot, frequency_khz, skew_deg and ripple_ma, coupling 1
     - 421.1, 1.23, 0.23
     - 420.1, 1.83, 0.39
   * - skew_drift_deg, coupling 0, ss_cold and ff_hot
     - 45.8, 53.7
     - 45.3, 47.2
   * - thd_pct of the 10 kHz tone, tt, ss_cold and ff_hot
     - 0.89, 1.14, 0.59
     - 0.60, 0.84, 0.42
   * - gain_db, tt, ss_cold and ff_hot
     - 6.02, 6.04, 6.01
     - 6.02, 6.04, 6.01
   * - Integrator phase margin, tt, ss_cold and ff_hot
     - 65.0, 70.3, 60.4
     - 65.0, 70.2, 60.4
   * - frequency_shift_pct, tt
     - 1.07
     - 1.02 (1.17 at ff_hot)
   * - recovery_us after clipping, tt
     - 18.1
     - 10.9
   * - time_us and load_ma of the three start-up sequences, tt
     - 0 to 0.35, 9.46
     - 0 to 0.35, 9.46

The skew grows, because the follower now takes time to close its gap, from about 9 ns to 13 ns
without mismatch and up to 44 ns in the worst of the six samples, and the ripple with it. Both stay
well inside their rows. The 10 kHz THD falls, because near the zero crossings of the signal the skew
now follows the lag instead of holding at one loop delay, which takes out part of the crossover
distortion. The slower 100 ns lowpass took out more of it (0.31, 0.45 and 0.21 % at tt, ss_cold and
ff_hot), but at the cost of the skew under mismatch. With SYNC_OFF high each side's own X passes the
same lowpass, so both free-running frequencies move alike, and the skew drift with coupling 0 is
about what it was.

Every figure is from the schematic of the core, because the drawn layout did not match the
schematic while the change was made. The layout took the two changed mixer capacitors and the
wider comparator_low pair afterwards, and the figures on the extracted core are in *Records*. The
figures came from ``signoff sim signoff/records/sweeps.toml idlenoise
--corner tt --schematic --samples 2``, ``signoff sim signoff/samtern.toml idle --corner tt
--schematic --at coupling=1 --samples 6``, the idle bench with ``--at coupling=0`` at tt, ss_cold
and ff_hot, and the tone, stability, battery, recovery, window, comparator_low and comparator_offset
benches with ``--schematic``, each run with its own ``--out`` folder. The figures before the change
are from the same commands on the unchanged circuit.

On the extracted core, ``make idlenoise`` (commit 856649a, *Records*) gives 2.29 uV over 3 to 20 kHz
without mismatch and 0.34 to 8.54 uV over the six mismatch samples, against 3.9, 4.9 and 7.2 uV on
the schematic of the kept circuit and 16.9, 42.5 and 107.5 uV before the change. The spectrum still
rises with frequency: without mismatch 6.8 and 7.1 nV/rtHz below 10 kHz and 22.7 and 21.7 nV/rtHz
from 10 to 20 kHz, and in the worst sample (4) 113 nV/rtHz from 15 to 20 kHz. Each run is under the
22 uV that the thermal noise of the budgets would give over the same band. At first the record
stopped at signoff's default of 30 minutes a run, with seven runs at once on the extracted core;
the records' configuration now allows the idlenoise bench 90 minutes, and each run took 46 to 56.

Simulation time of CI
---------------------

With the drawn core, the CI run of commit 9fc7b9e took 1,855 s, of which 1,548 s went to the
whole-circuit runs of signoff/samtern.toml. With every core busy that is about 205 CPU-minutes,
against the budget of 180. Every whole-circuit run takes steps of at most 2 ns, and at tt 73 % of
the steps of the idle deck are set by that ceiling. A 10 us profile of the idle deck gave 3.2
Newton iterations a step and two thirds of the time in device evaluation. Larger steps were
tried on the idle bench at tt with coupling on (one run each, ``signoff sim`` of a scratch
configuration). A 1 ns ceiling gave 348.75 kHz and a 2 ns ceiling the same, but 5 ns gave 352.73
and 10 ns 358.67 kHz, because a comparator's decision then falls late within a step. The edge
skew moved between 0.66 and 1.59 degrees over the settings that kept the frequency, so that figure
carries about half a degree of numerical scatter.

ngspice's bypass option, which reuses a device's last evaluation while its terminal voltages stay
within tolerance, cut the idle runs by 16 to 30 % and moved the idle frequency by 0.1 to 0.6 %.
It was set in both configurations for one set of records and then taken out again. In the
50-sample run of the op-amp's block bench, sample 42's operating point came out with 8.5 mA of
supply current and 13.4 mV of offset, and the same deck without bypass gave 150 uA and -0.44 mV.
A solver setting that can accept a false operating point is not used.

The cuts kept are these. The idle record with coupling on is 45 us, and its figures come from the
last six periods instead of ten. In the 50 samples of the mismatch run at tt made with bypass,
the skew over the last ten periods of the first 45 us of each record was within 0.25 degrees of
that over the last ten of the whole 60 us, higher in some samples and lower in others, and the
mean skew of each 10 us stretch from 30 us on varied by at most 0.6 degrees within a sample.
The record with coupling off stays at 60 us, because free_loops reads the drift over the whole
record. The battery bench takes 40 us at each voltage, as its figure is the frequency, which
settles within about four periods. The testmode bench takes steps of up to 20 ns, because its
count is judged against the frequency of the same record's edges, so that a slower simulated edge
moves both alike. At tt with coupling on it gave a count of 45 against 45.02 expected, against
44.67 with 10 ns. The overload record is 90 us instead of 120, because the DC input settles
within two of its 12 to 15 us periods and the figures come from the last three, and the start-up
record with the supplies together is 30 us, as the supplies settle at 12 us. The two
configurations of ``make test`` run at once, so that each fills the cores that the other's
longest runs leave idle.

The CI run of commit c46b58d on a clean clone, on a machine of this kind with an 8-core AMD EPYC
of the first generation, took 4,499 s for the test command and 498 CPU-minutes, and failed: three
testmode runs and two tone runs had not finished after signoff's 30 minutes a run, with every
core busy. The same idle run (idle bench, tt, coupling on) took 274 s alone, 313 to 369 s as one
of four runs at once and 781 s as one of eight, so on this machine eight runs at once cost nearly
three times the CPU time of each run. The runs share 8 MB of last-level
cache, and each ngspice run holds about 240 MB. ``make test`` now runs the core's configuration
on one core and the whole circuit's on four. The earlier figure of 1,341 s for the same
simulations came from CI's own run of commit da42c2a, on a machine whose kind of processor was
not read.

With four runs at once, the CI run of commit 79f3720 passed on a clean clone of this machine, in
5,449 s and 385 CPU-minutes. Each testmode run took 1,035 to 1,432 s and each tone run 1,230 to
1,520 s, beyond the 10 CPU-minutes a run of the plan, and the idle runs 275 to 447 s. Neither the
30 minutes nor the 180 CPU-minutes is met on this machine; that stands on the open list. The
work left for that is in the longest decks: the testmode record of 160 us and the tone record of
220 us.

A profile of 10 us of the idle deck at tt on this machine (ngspice's rusage, one run alone) took
46 s, of which 70 % went to loading the matrix, that is to evaluating the transistors, with 3.2
Newton iterations a time point and 13 % of the points rejected. No solver setting was found that
cuts this without moving the figures, so the third attempt shortened every record to what its
figures need, keeping every row, corner and sample. The waveforms of the CI run of commit 79f3720
were cut at earlier times and measured again with benches/measure.py, which gives what a shorter
run gives, because a transient is causal.

.. list-table::
   :header-rows: 1

   * - Bench
     - Record
     - What the cut records showed
   * - idle, coupling on
     - 45 to 38 us
     - every run of CI, with the six samples, is in phase by 15 us. At 35 us the frequency is
       within 0.05 %, the skew within 0.15 degrees and the ripple within 0.04 mA of the 45 us
       figures, and ss_cold is the last to lock (9.3 degrees at 30 us, 1.60 at 35 us)
   * - tone
     - 220 us, kept
     - the period from 25 to 125 us gives THD within 0.02 % of the period from 120 to 220 us at
       every corner (0.257 against 0.250 % at tt, 0.351 against 0.357 % at ss_cold, 0.192 against
       0.172 % at ff_hot) and the same gain within 0.001 dB. The record of 125 us was run in CI
       once (commit abd9efd) and then put back to 220 us, because the specification holds the
       tone for two periods after settling
   * - battery
     - 3 × 40 to 3 × 32 us
     - ss_cold settles last (298.2 kHz at 25 us, 291.7 at 30 us, 290.2 at 40 us); the shift
       stays at 0.39 % there and 0.69 % at tt, and falls from 1.00 to 0.84 % at ff_hot
   * - overload
     - 90 to 60 us
     - the margin is the same to 0.01 mV and the frequency within 0.2 kHz at every corner
   * - startup
     - 30, 50, 50 to 26, 46, 40 us
     - every time and load current is unchanged at 24, 44 and 34 us, the shortest cuts that still
       hold three periods in phase after the last supply at ss_cold

The idle record with coupling off stays at 60 us, because its figure is the drift over the whole
record. The tone bench run on its own at tt with the record of 125 us (``signoff sim
signoff/samtern.toml tone --corner tt``) gave a gain of 6.020 dB and a THD of 0.257 %, as the cut
record said, in 7 minutes of simulation against 25 minutes among four runs in CI.

The testmode record cannot be cut: its window is 128 TCK periods, and the frame follows 16
periods later. Its steps were examined instead, on copies of the CI run's testmode deck at tt
run outside signoff for 6 to 12 us (these copies are not part of the project). Without the
test-mode logic, the deck with steps of up to 20 ns took 2,139 time points for 12 us, but within
6 us it moved an edge of OUTP by 124 ns and gave OUTM an extra edge, against the idle deck with
steps of up to 2 ns. With the logic, or with a single adc_bridge
on a constant node and nothing else of XSPICE, ngspice took 3.5 times as many points at each
edge, and the edges fell within 2 ns of the idle deck's. The event-driven instances make the
step control near each edge as careful as the 2 ns ceiling, so the testmode bench costs about
what an idle record of its length costs, and there is nothing to gain there without losing
accuracy.

The CI run of commit abd9efd, with these cuts and the tone's record of 125 us, and with the
model, logic and flow benches and their faults added, passed on a clean clone of this machine in
5,309 s and 338 CPU-minutes. Its tone runs took 2,570 s in all, against 4,186 s for the 220 us
record in the CI run of commit 79f3720, so with the tone's record put back CI needs about 365
CPU-minutes. That is twice the 180 CPU-minutes, so CI time stays on the open list after three
attempts (device bypass and the first shortened records, four runs at once, and these records).

The package, the rating probes and the five tone runs of the rows on the ratings and on the input
common mode made the whole-circuit runs dearer again. The CI run of commit 8d3cbd5 passed on a clean
clone of a machine of this kind with an 8-core AMD EPYC, in 3,471 s for the test command and 209
CPU-minutes, with four runs of the whole circuit at once beside the core's one. There the idle runs
took 113 to 238 s, the testmode runs 436 to 749 s and the tone runs 336 to 700 s, about 2.3 times
faster than the same benches in the CI run of commit 79f3720, so the machine that ran that commit
would have needed about 130 minutes, over CI's 120. On that machine eight runs at once had finished
CI in 4,499 s against 5,449 s with five (commits c46b58d and 79f3720), and had failed only because
some tone and testmode runs passed signoff's 30 minutes a run. ``make test`` therefore runs seven
whole-circuit runs at once beside the core's, and the tone and testmode benches are allowed 60
minutes a run. The tone at 4.8 V of the rating row is a bench of its own (rating), held for 80 us,
which covers a crest of the speaker current in each direction, instead of a tone period of 120 us.
The CI run of commit 0608289, with these two changes, passed on a clean clone of the same machine
in 2,538 s and 236 CPU-minutes. Its tone runs took 707 to 806 s and its testmode runs 572 to 857 s,
about 1.15 times as long as with four at once. On the slowest machine, scaled by 2.3 and by its
measured gain from eight runs at once, the estimate is 95 to 110 minutes. CI time stays on the open
list.

The package and its decoupling
------------------------------

The benches first tied PGND and VSS to one ideal node and put the battery's 1 uF on the die. With
a bond wire of 1 nH and 50 mOhm on each pin and no decoupling on the die, a copy of the idle bench
at tt and 3.6 V gave the die's VBAT to PGND swinging between 2.39 and 4.61 V over 8 us, PGND
against VSS between -0.52 and +0.61 V, and the bridge's source-gate voltage at 4.46 V, because
each edge draws the bridge's gate and output charge through the wires. The package of
benches/board.spice is now four wires in parallel for VBAT and four for PGND, one each for VDD18
and VSS, PGND and VSS meeting only on the board, and the 1 uF on the board side. Each bridge side
has 510 pF of thick-oxide MOS capacitance between VBAT and PGND (0.17 mm2 at 10 um fingers) in
series with 1 ohm of poly, and the control rail has 500 pF of thin oxide in series with 1.5 ohm
(the decap cell). The two grounds share the p-substrate under the core and the bridge, and
samtern.spice models it as 100 ohm between VSS and PGND.

The resistors are there because the wires and the decoupling ring. Four wires of 0.25 nH against
about 1 nF resonate near 225 MHz, and two wires of 1 nH against the control rail's capacitance near
500 MHz. An undamped ring sets ngspice's step for a whole record, and with a single wire a run of
this kind at 4.8 V did not finish in 30 minutes. The kit's MOS model is quasi-static and leaves out
the capacitor's own channel resistance (0.1 to 0.3 ohm at 10 um fingers), so the damping is drawn.
Without the substrate resistance, VSS rang against the board near 7 GHz at every output edge, through
the wire and about a picofarad of coupling from the outputs, which no real die shows.

Scratch copies of the idle bench at tt (38 us, ``signoff sim`` of configurations under build/
that are not part of the project) counted the time points that each part costs: 25,735 with the
ideal board, 31,794 with the package and decoupling but no substrate resistance, 28,500 with the
package as it stands (the idle bench itself). With the package, the die's VBAT to PGND stays within
3.35 to 3.82 V at 3.6 V and PGND moves against VSS by -0.11 to +0.16 V at the output edges, and
VDD18 to VSS within 10 mV of its pin.

Device ratings at 4.8 V
-----------------------

benches/rating.py writes, from the cells, a probe of every transistor outside the drawn core for
the battery and rating benches. At the end of the deck it prints the largest gate-to-source,
gate-to-drain and drain-to-source voltage of the g5v0d10v5 devices, the largest voltage between
any two terminals of a 1.8 V device (with the die's VDD18 to VSS for the core, whose nets all run
between those rails), and the least margin to the kit's operating limits. The kit rates a
g5v0d10v5 device for 5.5 V from gate to source and for 10.5 V from drain to source with its gate
at the source (*SKY130 device details*, 5.0V/10.5V NMOS FET, operating voltages). A diffusion may
therefore sit up to 10.5 V beyond the gate in the polarity that forms no channel, and the gate at
most 5.5 V beyond either diffusion in the polarity that does.

Four devices missed those limits on the package at 4.8 V (battery bench at ss_cold and ff_hot,
and a scratch copy of the tone bench held for 80 us at the three corners):

- The level shifter's pull-downs kicked their drains about 0.6 V below PGND through their overlap
  when in_bar fell, which put 5.55 V from source to gate on the cross-coupled PMOS at ss_cold.
  40 fF on lsq and on lsqb now hold them within 0.2 V of the rails.
- The same overlap kicked in_bar and in_buffered past the 1.8 V rails when the level shifter
  switched. 20 fF on each holds them.
- The sense stage's Schmitt trigger took its stack nodes 0.15 V above VDD18 when drain rose through
  the input devices' overlap (1.952 V at tt). 20 fF on each stack node holds them.
- The sense stage's thick gate followed OUTP through its 10 ns filter to within a diode of VBAT's
  overshoot (5.27 V at tt). A 160 k leg to VSS makes the filter a divider of 0.8.

The gate-to-drain voltage of the bridge's NMOS reaches 5.9 V while the load current freewheels
through the PMOS's body diode in the dead time, which the drain's 10.5 V rating covers. The least
margin is now 15 mV, at ff_hot on a 1.8 V inverter of the driver's input, where VDD18 is 1.89 V.

The input common mode
---------------------

A source whose common mode sits off VDD18/2 puts (V_CM - VREF)/R_I into both summing nodes, and
0.2 V moved both outputs' idle duty by about 11 % at 3.6 V. The 10 kHz tone at 0.1 W then had
1.26 % THD at tt and 2.45 % at ss_cold with both inputs 0.2 V above VDD18/2, and 1.34 % at tt 0.2 V
below, against 0.25 and 0.36 % centred. Each side's reference now takes 50 k from each input pin
beside its two 20 k legs, so that it moves by 2/7 of the common mode's error. Since 1/R_I is 2/7 of
1/R_I + 1/R_F + 1/R_T, the common-mode current into the summing node is then cancelled at any VBAT,
and a differential input leaves the references where they are. A DC run with both inputs 0.2 V up
gave both references at 0.957143 V, 0.9 V plus 2/7 of 0.2 V. On the drawn core and the ideal
board of commit 4614fd5 the tone's THD at tt was 0.233 % at -0.2 V and 0.232 % at +0.2 V, against
0.226 % centred, and 0.331 % at ss_cold at +0.2 V. On the package it is 0.231 and 0.230 % at tt
(tone bench, ``--at centre=-0.2,0.2 --at periods=1``, commit 8d3cbd5's tree). Each input pin now
sees about 15.4 k for a differential signal, so the gain behind the bench's 100 ohm is 0.035 dB
lower.

The references' source resistance falls from 10 k to 7.1 k, and the model's SNR at tt rose from
90.6 to 91.1 dB. The integrator loops' phase margin at ff_hot fell from 48.95 to 46.9 degrees
(stability bench, CI run of commit 0608289), against the 45 degree row. The input pair now sits up to 57 mV above VDD18/2 at the end of the range. SYNC_OFF
also has a weak pull-down of 0.42 by 16 um, because the kit's ss model fails its parameter check for
that width from 19 um up.

Measurement of the idle figures
-------------------------------

idle_figures returned NaN for a run that did not switch, and shift_percent took Python's max(),
which drops a NaN that is not the first value, so a battery record in which 4.8 V never switched
gave a frequency shift of 0.57 % and passed. Every figure of benches/measure.py must now be finite,
or the script exits non-zero with the reason. The skew read rising edges only, from each OUTP edge
to the nearest OUTM edge, so extra OUTM edges passed, and the falling skew was the larger in 13 of
20 mismatch samples. skew_deg now pairs the edges of each kind one to one within the last periods
and gives 180 degrees when the two outputs do not have the same number of edges of each kind.

Test-mode logic
---------------

The first RTL decoded the window flag from the state register, so the flag that crosses into the
SENSE domain came from combinational logic on several TCK flip-flops, which can glitch when more
than one of them changes on the same edge. The window flag is now a flip-flop of its own, and on
the first TCK edge after TEST rises only that flip-flop leaves its reset state, so a TEST rise
within that edge's recovery time can open the window at worst one period late, as the start bit
already allows. The count holds at 255 above 255 edges, which is full scale, and TEST low holds
every flip-flop of both domains in reset with TDO low.

The count enters the TCK domain without a synchroniser. It stops two SENSE edges after the window
closes, 7.7 us at 260 kHz, and is loaded 16 TCK periods after the close, so it is stable at the
load as long as SENSE runs above about 125 kHz.

The self-checking bench (``make logic``, 49 cases) compares the decoded frame with a model that
counts every SENSE edge inside the window and lets an edge within 1 ns of either end go either
way. Slips tried on copies of the RTL were caught as follows (failed checks of the bench, then
unknown outputs of the reset test): the window one TCK short 18 and 0, the frame sent LSB first
42 and 0, the count not cleared by TEST low 98 and 80, TDO left out of reset 2 and 740, counting
on SENSE falling edges 12 and 0. Passing the window flag through one SENSE flip-flop instead of
two moves both ends of the count by the same edge and gave no failure, because RTL simulation has
no metastability. The planted faults are the window one TCK long (long_window) and TDO left out
of reset (tdo_no_reset).

Behavioural model of the whole circuit
--------------------------------------

model/samtern.py extends the loop model with what the transistors add: the op-amp as one pole
sized to the measured loop unity-gain frequency, with its output range, each comparator's delay,
the window's and mixer's actual levels and K, the bridge's on-resistance and dead time, the gate
charge and quiescent currents, and mismatch of the two sides' time constants, resistor ratios and
comparator offsets. model/characterise.py, the command of the model bench, runs at each corner the
block decks in model/ on the schematic op-amp, comparators, latch and mixer (the core is extracted,
so these blocks are not cells of their own in the sign-off netlist), one 32 us idle run of the
whole circuit with the extracted core, and then the model.

The first characterisation put the model's idle frequency 5.7 % above the transistors' at tt. In
the transistor idle run, the time from U crossing a threshold to the latch output was 26.3 ns for
comparator_high and 17.9 ns for comparator_low, against 4.3 and 4.6 ns in the schematic block
deck. The difference is the wiring of the drawn core, 25 to 50 fF on comparator nodes that carry
only 2 to 8 uA. The characterisation now reads those capacitances from the extracted netlist and
puts them to ground on the schematic blocks, which gives 22.4 and 15.2 ns and a frequency error of
2.1 %. Both delays are well beyond the 10 ns that the plan budgets for a comparator (Budgets).
Every row that the loop delay sets (frequency, skew, ripple, test count) is still met, so the
comparator delay stands on the open list as a budget missed, not as a failed row.

The noise of this clocked circuit is an estimate from .noise, since ngspice has no periodic noise
analysis and its devices are silent in transient. At tt, .noise of the integrator with its
network and op-amp gives 20.8 uV a side over 20 Hz to 20 kHz at the output, of which the
resistors alone would give 13.6 uV, so both sides give 29.4 uV and an SNR of 90.6 dB against
1 Vrms. The model injects that noise in time from a seeded source, and a test checks that it
reaches the speaker at the estimate within 15 %.

The model's figures were set beside the transistors' as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
     - Transistor run
   * - THD at 10 kHz, 0.1 W, tt
     - 0.264 %
     - 0.250 %
     - tone bench, CI run of commit 79f3720
   * - THD at 10 kHz, 0.1 W, ss_cold
     - 0.366 %
     - 0.357 %
     - tone bench, CI run of commit 79f3720
   * - THD at 10 kHz, 0.1 W, ff_hot
     - 0.184 %
     - 0.172 %
     - tone bench, CI run of commit 79f3720
   * - THD+N at 1 kHz, 0.1 W, tt, 20 Hz to 20 kHz
     - 0.0071 %
     - 0.0044 % (THD 0.0042 %)
     - ``make thd1k`` on commit 187fe39, 1.1 ms
   * - Idle noise over 3 to 20 kHz, tt, no mismatch
     - below 0.001 uV
     - 2.29 uV
     - ``make idlenoise`` on commit 856649a
   * - Idle noise over 3 to 20 kHz, six mismatch samples
     - below 0.001 uV
     - 0.34 to 8.54 uV
     - ``make idlenoise`` on commit 856649a

The model's figures are from its bench at each corner in the CI run of commit abd9efd. The THD figures agree within a factor of two, the model reading
higher. The idle noise does not: in the model the coupled pattern is exactly periodic once the
mixer's lowpass is in place, and with that lowpass removed it gives 10 to 31 uV in four of the six
samples, so it reproduces the mechanism of the leader changing from edge to edge but not the
residual irregularity of the transistors. Added in power to the .noise estimate, even the worst
transistor sample (8.54 uV) lowers the SNR at tt by only 0.35 dB, to 90.3 dB, so the snr row does
not depend on that gap.

The model leaves out the dependence of a comparator's delay on its overdrive, puts the extracted
coupling capacitances to ground, treats VTM and the references as ideal in time, and takes the
idle noise below 100 Hz at the density of 100 to 200 Hz. The comparator and op-amp offset sigmas
come from the 50-sample run (*Records*, Mismatch).

The planted fault of the model draws each leg of the integrators' own references from the 100 k
unit instead of the 20 k unit, in the schematic and the drawn core, so that each reference has a
50 k source. The noise gain of 7 carries it to the output, and the model bench at tt gives
86.6 dB against the 88 dB row. The op-amp's input pair at a tenth of its area, tried first, gave
89.1 dB and would not have been caught.
