Records
=======

These runs are made outside CI, once the circuit is settled. The crossings, mismatch and recovery
runs were made on commit ddb2f18, the idle noise record on commit 856649a and the 1 kHz tone on
commit 187fe39. The crossings, mismatch, idle noise and 1 kHz runs use the configuration
signoff/records/sweeps.toml, which adds the crossing corners and the statistics to
signoff/samtern.toml. Every whole-circuit run simulates the
extraction of the drawn core, reduced by ``make extract``, with the schematics of the bias,
supervisor, drivers, bridge and sense stage. The runs use the solver settings of CI.

Crossings
---------

``make crossings`` runs the idle, battery and stability benches and the block benches of the op-amp,
comparators, latch and bias at seven crossings of the specification's ranges, and the block
benches that see VBAT (window, driver, bridge, sense, supervisor) at 2.7, 3.6 and 4.8 V at each.
Each crossing is at 3.6 V unless the bench sweeps the battery.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VDD18, temperature, passives
   * - ss_cold_low
     - ss, 1.71 V, -20 C, low
   * - ss_hot_high
     - ss, 1.71 V, 85 C, high
   * - ss_hot_low
     - ss, 1.71 V, 85 C, low
   * - ff_hot_low
     - ff, 1.71 V, 85 C, low
   * - ff_hot_high
     - ff, 1.71 V, 85 C, high
   * - ff_cold_high
     - ff, 1.89 V, -20 C, high
   * - ff_cold_low
     - ff, 1.89 V, -20 C, low

The idle frequency stays inside 260 to 480 kHz at every crossing and battery voltage. Its
extremes are 267.8 kHz at ff_hot_high and 2.7 V and 461.7 kHz at ff_cold_low and 4.8 V (battery
bench), a spread of 1.72 centred on 352 kHz.

.. list-table::
   :header-rows: 1

   * - Crossing
     - frequency_khz, coupling on and off
     - skew_deg
     - ripple_ma
     - frequency_shift_pct, 2.7 to 4.8 V
     - skew_drift_deg, coupling off
     - phase_margin_deg, least
   * - ss_cold_low
     - 458.32, 463.61
     - 2.09
     - 0.44
     - 0.56
     - 20.0 (missed)
     - 47.6
   * - ss_hot_high
     - 272.09, 276.98
     - 1.56
     - 0.48
     - 0.67
     - 20.2 (missed)
     - 51.6
   * - ss_hot_low
     - 426.94, 432.35
     - 1.98
     - 0.45
     - 0.94
     - 22.6 (missed)
     - 47.0
   * - ff_hot_low
     - 423.67, 428.84
     - 2.03
     - 0.43
     - 0.74
     - 21.1 (missed)
     - 48.3
   * - ff_hot_high
     - 269.06, 273.75
     - 1.61
     - 0.53
     - 0.53
     - 17.1
     - 53.2
   * - ff_cold_high
     - 288.40, 293.31
     - 1.56
     - 0.42
     - 0.52
     - 11.7
     - 56.2
   * - ff_cold_low
     - 458.65, 463.55
     - 2.48
     - 0.48
     - 0.96
     - 26.0 (missed)
     - 49.4

Every locked row that these benches print is met at every crossing. The project's own
free_loops row (at most 20 degrees of skew drift with coupling off) is missed at five of the seven
crossings, by up to 26.0 degrees at ff_cold_low, as it is at ff_hot. That miss is not mended and
stands on the pending list with the ff_hot one. A first set of these records, made with ngspice's
bypass option (design notes, Simulation time of CI), gave 7.6 to 24.6 degrees for the same figure,
so it moves by several degrees with the solver's settings. The op-amp in its block bench keeps
62.5 to 74.0 degrees at 7.2 to 10.8 MHz, and its input noise averaged over 20 Hz to 20 kHz is 8.0
to 11.2 nV/rtHz. The comparators decide within 2.0 to 5.5 ns (comparator_high) and 4.2 to 5.3 ns
(comparator_low), and every comparator output, latch function and bias current is valid at every
crossing.

The blocks that see VBAT, at every crossing and at 2.7, 3.6 and 4.8 V (the bridge at the four
pairs of process and temperature, as it sees neither VDD18 nor the passives):

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Least, where
     - Most, where
   * - window
     - k_other, coupling factor
     - 0.0969, ss_cold_low 2.7 V
     - 0.1021, ff_cold_low 4.8 V
   * - window
     - k_sync_off, own side's replica
     - 0.1015, ss_hot_high 2.7 V
     - 0.1026, ff_cold_low 4.8 V
   * - driver
     - dead time, rising and falling output, ns
     - 3.66, ss_cold_low 4.8 V
     - 9.97, ff_hot_high 2.7 V
   * - driver
     - delay with the hard load, ns
     - 5.21, ff_cold_low 4.8 V
     - 13.54, ss_hot_high 2.7 V
   * - bridge
     - on-resistance, PMOS and NMOS, ohm
     - 0.114, ff_cold_low 4.8 V
     - 0.262, ss_hot_low 2.7 V
   * - sense
     - delay, ns
     - 2.88, ff_cold_low 4.8 V
     - 7.74, ss_hot_high 2.7 V
   * - sense
     - edges seen of 8
     - 8
     - 8
   * - supervisor
     - VDD18 at release, V
     - 1.312, ff_hot_low 2.7 V
     - 1.423, ss_cold_low 4.8 V
   * - supervisor
     - VBAT current once released, uA
     - 1.58, ss_hot_high 2.7 V
     - 3.82, ff_cold_low 4.8 V

The coupling_factor row (0.095 to 0.105) is met at every point, HOLD stays asserted without VDD18
and without the bias at every point, and RST leads HOLD's release by 20.2 to 30.8 ns.

Mismatch
--------

``make montecarlo`` runs 50 fixed-seed mismatch samples at tt of the idle bench (coupling on) and
of the comparator_offset and opamp_loop block benches. Every run gave its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least, sample
     - Most, sample
   * - idle frequency_khz
     - 351.6
     - 4.9
     - 341.0, 17
     - 362.2, 46
   * - idle skew_deg (row at most 10)
     - 3.77
     - 2.26
     - 1.26, 43
     - 9.36, 16
   * - idle ripple_ma (row at most 5)
     - 1.03
     - 0.61
     - 0.23, 17
     - 2.64, 16
   * - idle offset_mv
     - 0.22
     - 6.64
     - -18.75, 33
     - 14.14, 42
   * - idle battery_ma (row at most 2)
     - 1.009
     - 0.007
     - 0.995, 3
     - 1.024, 33
   * - comparator_high offset, mV
     - -1.84
     - 7.64
     - -22.93, 34
     - 18.62, 43
   * - comparator_low offset, mV
     - -1.45
     - 9.85
     - -26.98, 5
     - 17.27, 7
   * - op-amp offset, mV
     - -0.17
     - 0.36
     - -0.83, 7
     - 0.63, 3

Every sample meets the idle rows, but the skew of sample 16 comes to 9.36 degrees against the
10 degree row, which is the tail that the review of the mixer's lowpass foresaw (R6 in *Design
review*). The op-amp keeps 65.2 to 68.9 degrees of phase margin and 137 to 150 uA over the 50
samples. An earlier set of these runs, made with ngspice's bypass option, lost sample 42 of the
op-amp bench to a false operating point (design notes, Simulation time of CI).

Recovery after clipping
-----------------------

``make recovery`` gives 16.6 us at tt and 14.0 us at ss_cold from the end of the clipping input
until both sides switch in phase at the idle frequency again, against 20 us.

Idle noise
----------

``make idlenoise`` runs the idlenoise bench (the idle bench with coupling on, 400 us at tt) without
mismatch and with the six fixed mismatch samples of CI, and takes the speaker current times 8 ohm
after 60 us through a Hann window. It was run on commit 856649a, which differs from ddb2f18 only in
the records' configuration, the open list and the documents, with seven runs at once; each run took 46 to 56
minutes. The figure is the noise over 3 to 20 kHz; the four bands beside it are its spectrum.

.. list-table::
   :header-rows: 1

   * - Run
     - noise_uv, 3 to 20 kHz
     - 3 to 6 kHz, nV/rtHz
     - 6 to 10 kHz, nV/rtHz
     - 10 to 15 kHz, nV/rtHz
     - 15 to 20 kHz, nV/rtHz
   * - no mismatch
     - 2.29
     - 6.8
     - 7.1
     - 22.7
     - 21.7
   * - sample 1
     - 0.34
     - 1.9
     - 1.4
     - 2.7
     - 3.4
   * - sample 2
     - 3.63
     - 7.1
     - 8.2
     - 33.7
     - 37.7
   * - sample 3
     - 5.23
     - 11.4
     - 2.3
     - 59.0
     - 43.5
   * - sample 4
     - 8.54
     - 5.0
     - 9.9
     - 40.7
     - 113.3
   * - sample 5
     - 0.80
     - 0.7
     - 1.7
     - 10.2
     - 4.7
   * - sample 6
     - 0.76
     - 0.6
     - 0.6
     - 8.3
     - 6.8

Every run is below the 22 uV over the same band that the 168 nV/rtHz of thermal noise in the
budgets of *Samtern architecture* (Budgets) would give; ngspice's transient has no device noise,
so these figures are the edges' part alone. ``signoff sim`` labels the rows "measured on the
schematic", because the bias, supervisor, drivers, bridge and sense stage have no layout; the core
in every run is its reduced extraction.

The 1 kHz tone
--------------

``make thd1k`` runs the tone bench's circuit and filters with a 1 kHz tone at the 0.1 W level for
1.1 ms at tt, and takes the figures from the last whole period. It was run on commit 187fe39 and
took 89 minutes, with other runs at once. THD+N counts every bin from the second harmonic to
20 kHz, and THD the harmonics up to the tenth.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - gain_db
     - 5.998
   * - thd_pct
     - 0.0042
   * - thdn_pct, 20 Hz to 20 kHz
     - 0.0044

The model gives 0.0071 % THD+N at the same conditions (design notes, Behavioural model of the
whole circuit).

The package, the ratings and the free loops
-------------------------------------------

These runs were made while the package, the decoupling, the rating probes and the references that
follow the input common mode were built, on the trees between commits 6a8a8a9 and 8d3cbd5, each
with ``signoff sim`` at one corner. The scratch configurations and decks under build/scratch (copies
of the idle and tone benches with one condition changed) are not part of the project. None of
these runs had mismatch. The records above (crossings, mismatch, recovery, idle noise and the 1 kHz
tone) were made before the package and were not made again.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - idle copy, 8 us at tt and 3.6 V, one bond wire a pin, no decoupling
     - die VBAT to PGND 2.39 to 4.61 V, PGND against VSS -0.52 to +0.61 V, bridge source to gate
       4.46 V
   * - idle copy, 38 us at tt, time points
     - 25,735 with the ideal board, 31,794 with the package and no substrate resistance, 28,500 as
       built (the idle bench)
   * - idle bench at tt, coupling 1 and 0, commit 8d3cbd5's tree
     - 348.37 kHz, skew 1.11 degrees, ripple 0.26 mA, battery current 1.016 mA; drift with coupling
       off 20.25 degrees
   * - idle bench at ff_hot, coupling 0, on the package
     - drift 25.6 degrees; 1.97 with each output loaded by its own half of the speaker to a stiff
       VBAT/2; 39.0 with the bridge at 19.2 and 6.4 mm
   * - battery bench at ss_cold and ff_hot, rating figures of its 4.8 V run, before the fixes
     - margin -0.050 V at ss_cold (5.55 V from source to gate on the level shifter's PMOS) and
       +0.015 V at ff_hot
   * - tone copy held for 80 us at 4.8 V, tt, before the fixes
     - margin -0.002 V (1.952 V on the sense stage's Schmitt trigger)
   * - the same runs with the fixes (design notes, Device ratings at 4.8 V)
     - margin 0.172 V at ss_cold and 0.015 V at ff_hot in the battery bench, 0.109, 0.182 and
       0.025 V at tt, ss_cold and ff_hot in the tone copy
   * - tone bench at tt, 4.8 V, one period (``--at vbat=4.8 --at periods=1``)
     - margin 0.109 V, oxide 5.13 V, gate to drain 5.86 V, drain to source 5.87 V, 1.8 V devices
       1.84 V; THD 0.228 %
   * - tone bench at tt, inputs 0.2 V below and above VDD18/2, one period, before the fix, on the
       schematic core
     - THD 0.974 and 1.115 %
   * - the same on the drawn core with the fix, commit 8d3cbd5's tree
     - THD 0.231 and 0.230 %, gain 5.986 dB; on the ideal board of commit 4614fd5, 0.331 % at ss_cold
       and +0.2 V
   * - rating bench at tt, 4.8 V, 80 us, commit 15c681b's tree
     - margin 0.109 V, the same as the tone held for a period
   * - model bench at tt, commit 8d3cbd5's tree
     - thdn 0.0069 %, snr 91.12 dB, efficiency 92.36 %, frequency error 2.13 %, comparator delay
       22.4 and 15.2 ns
