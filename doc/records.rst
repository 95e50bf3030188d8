Records
=======

These runs are made outside CI, once the circuit is settled. Each was run on commit 70752e6
(the configuration signoff/records/sweeps.toml, which adds the crossing corners and the
statistics to signoff/samtern.toml). Every whole-circuit run simulates the extraction of the
drawn core, reduced by ``make extract``, with the schematics of the bias, supervisor, drivers,
bridge and sense stage. The runs use the solver settings of CI, bypass included (design notes,
Simulation time of CI).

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
extremes are 267.8 kHz at ff_hot_high and 2.7 V and 459.8 kHz at ss_cold_low and 4.8 V (battery
bench), a spread of 1.72 centred on 351 kHz.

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
     - 457.11, 462.52
     - 2.08
     - 0.45
     - 0.57
     - 19.1
     - 47.6
   * - ss_hot_high
     - 271.65, 276.39
     - 1.68
     - 0.60
     - 0.71
     - 17.1
     - 51.6
   * - ss_hot_low
     - 425.65, 430.89
     - 2.07
     - 0.47
     - 0.92
     - 20.2 (missed)
     - 47.0
   * - ff_hot_low
     - 421.65, 426.91
     - 2.11
     - 0.43
     - 0.60
     - 24.6 (missed)
     - 48.3
   * - ff_hot_high
     - 268.38, 273.11
     - 1.69
     - 0.58
     - 0.45
     - 16.9
     - 53.2
   * - ff_cold_high
     - 288.11, 292.99
     - 1.99
     - 0.57
     - 0.36
     - 19.7
     - 56.2
   * - ff_cold_low
     - 456.27, 462.06
     - 2.41
     - 0.43
     - 0.81
     - 7.6
     - 49.3

Every locked row that these benches print is met at every crossing. The project's own
free_loops row (at most 20 degrees of skew drift with coupling off) is missed at ss_hot_low and
ff_hot_low, the hot crossings with low passives, as it is at ff_hot. That miss is not mended and
stands on the pending list with the ff_hot one. The op-amp in its block bench keeps 62.5 to 73.9
degrees and 7.2 to 10.8 MHz, and its input noise averaged over 20 Hz to 20 kHz is 8.0 to 11.2 nV/rtHz. The comparators decide within
2.3 to 5.5 ns (comparator_high) and 4.2 to 5.4 ns (comparator_low), and every output, latch and
bias current is valid at every crossing.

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
     - 1.312, ff_hot_high 2.7 V
     - 1.423, ss_cold_low 4.8 V
   * - supervisor
     - VBAT current once released, uA
     - 1.58, ss_hot_high 2.7 V
     - 3.82, ff_cold_low 4.8 V

The coupling_factor row (0.095 to 0.105) is met at every point, HOLD stays asserted without VDD18
and without the bias at every point, and RST leads HOLD's release by 19.9 to 30.5 ns.
