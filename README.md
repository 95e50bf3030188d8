# Samtern

Samtern is a filterless class-D speaker driver for a hearing wearable, in SKY130. It drives an
8 ohm micro-speaker with 50 uH in series from a 2.7 to 4.8 V cell, from -20 to 85 C. Each half of
the bridge has its own hysteresis self-oscillating loop, and the two loops are coupled with a
factor K of 0.1, so that both outputs switch in phase at idle and almost no ripple current flows
in the speaker. The window tracks the battery as VREF plus or minus 0.1 VBAT (VREF = VDD/2), and
each integrator takes its output through a divider referred to a tracked battery midpoint, which
keeps the idle duty at 50 % and the idle frequency independent of VBAT. The SYNC_OFF pin
disables the coupling. A production test mode counts the rising edges of one output over 128
tester clocks and reads the count out serially.

```
            +-------------------------- window (res_high_po, cap_mim_m3_1) ----------------------+
 INN --R_I--+-> S_P --[opamp]-- VC_P --mixer--> U_P --[comparator_high]--S--+                      |
 OUTP -R_F--+   second-order C_I          ^  K X_M       [comparator_low]--R--[latch]-- Q_P       |
 VTM --R_T--+                             |                                               |       |
            |                             +-- X_M = 0.2 OUTM + 0.8 VTM (or X_P, SYNC_OFF) |       |
 INP --R_I--+-> S_M --[opamp]-- VC_M --mixer--> U_M --[comparators]--[latch]-- Q_M        |       |
            +-- VREF of each opamp, VTM (midpoint opamp), TH+ and TH- dividers ----------|-------+
                                                                                         v
 IBIAS --[bias]--> every op-amp, comparator and the sense stage     Q_P --[driver]--[bridge]-- OUTP
 [supervisor] --> HOLD (VBAT domain), RST (latches)                 Q_M --[driver]--[bridge]-- OUTM
 OUTP --[sense]--> SENSE --> test-mode logic (SystemVerilog, d_cosim) --> TDO       speaker OUTP-OUTM
```

## Results

The modulator core is drawn (layout/core.py, doc/core_layout.png) in 585 by 974 um, an area of
0.570 mm2 (signoff/core.toml, core.area_um2), and passes DRC and LVS. Every whole-circuit bench
simulates its extraction, reduced by `make extract`, with the schematics of the bias, supervisor,
drivers, bridge, sense stage and control-rail decoupling; `signoff` calls these figures "on the
schematic", because those cells have no layout. Every whole-circuit bench runs on the package of
benches/board.spice: a bond wire of about 1 nH and 50 mOhm for each supply and ground pin, four for
VBAT and four for PGND, with PGND and VSS joined only on the board and the battery's 1 uF on the
board. The figures at seven crossings of the specification's ranges, under 50 mismatch samples,
after clipping and over a 400 us idle record were made before the package, and are in
doc/records.rst with the runs made on the package outside CI, each with its command and commit.

### Extracted core on the package, CI run of commit 0608289

Figures from the CI run of commit 0608289 (`bash .ci/run` on a clean clone, on an 8-core AMD EPYC
machine of this kind), at tt, ss_cold (ss, -20 C, 1.71 V, passives high) and ff_hot (ff, 85 C,
1.89 V, passives low), at 3.6 V unless the row names another battery voltage. Transistor figures are
from the extracted core; the model's are from the behavioural model characterised at each corner
in the same run. signoff/core.toml ended SIGNOFF PASS and signoff/samtern.toml SIGNOFF OPEN, with
every failure on the open list.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Idle switching frequency, coupling on and off | 260 to 480 kHz | 289.5 kHz (range 289.5 to 429.8) | ss_cold, coupling on | met |
| Idle frequency shift, 2.7 to 4.8 V | at most 10 % | 0.73 % | tt | met |
| Idle load ripple, RMS, 6 mismatch samples | at most 5 mA | 2.22 mA | tt, sample 2 | met |
| Idle battery current, VBAT pin and VDD18 rail | at most 2 mA | 1.016 mA | tt | met |
| Test-mode count error, coupling on and off | at most 2 counts | 0.64 | ss_cold, coupling on | met |
| THD+N at 1 kHz, 0.1 W (model) | at most 0.1 % | 0.0076 % | ss_cold | met |
| SNR, 20 Hz to 20 kHz, against 1 Vrms (model, noise estimated from .noise) | at least 88 dB | 90.52 dB | ff_hot | met |
| SNR stretch (model) | at least 95 dB | 90.52 dB (91.54 at best) | ff_hot | missed, stretch |
| Efficiency at 0.1 W (model) | at least 80 %, stretch | 91.62 % | ff_hot | met |
| Model idle frequency against the transistors | at most 8 % | 2.95 % | ss_cold | met |
| Gain at 10 kHz, 0.1 W level, in-phase component | 5.5 to 6.5 dB | 5.97 to 6.00 dB | ff_hot, ss_cold | met |
| Idle edge skew, rising and falling edges, coupling on | at most 10 degrees | 2.06 degrees | ff_hot | met |
| THD of the 10 kHz tone, last period | at most 1 % at tt | 0.232 % (0.151 to 0.328 over the corners) | tt | met |
| Phase margin of every op-amp loop | at least 45 degrees | 46.9 degrees (least of 46.9 to 65.8) | ff_hot | met |
| Start-up time, three sequences | at most 50 us | 0.59 us | ss_cold, bias late | met |
| Load current before switching, three sequences | at most 10 mA | 0.30 mA | tt, supplies together | met |
| Test-mode logic bench, 49 cases | no failed check | 0 | Icarus | met |
| Unknown outputs after reset | none | 0 | Icarus | met |
| Setup slack, slow and fast, 5 % derate | at least 0 ns | 19.12 ns | slow | met |
| Hold slack, slow and fast, 5 % derate | at least 0 ns | 0.157 ns | fast | met |
| Router DRC violations of the routed logic | none | 0 | | met |
| Output offset, untrimmed, 6 samples | reported | -5.14 to 6.65 mV | tt | measured |
| Project's own: idle frequency and gain at tt | 260 to 480 kHz, 5.5 to 6.5 dB | 348.4 kHz, 5.99 dB | tt | met |
| Project's own: coupling factor of each mixer | 0.095 to 0.105 | 0.1000 to 0.1020 | ff_hot | met |
| Project's own: rating margin, idle at 4.8 V | at least 0 V | 0.021 V (to 0.163) | ff_hot | met |
| Project's own: rating margin, 0.1 W tone at 4.8 V | at least 0 V | 0.024 V (to 0.176) | ff_hot | met |
| Project's own: tone THD with the inputs 0.2 V off VDD18/2 | at most 1 % at tt | 0.231 % | tt, 0.2 V below | met |
| Project's own: skew drift with coupling off | at most 20 degrees | 21.4 degrees (16.7 to 21.4) | ff_hot | missed, on the open list |
| Project's own: op-amp margin at m = 0.85 | at least 0 mV | -249.7 mV (-249.3 at tt, -248.2 at ff_hot) | ss_cold | missed, on the open list |

The rating margins are the least distance of any terminal voltage of a transistor outside the core,
and of the core's rail, to the kit's operating limits: 5.5 V from a g5v0d10v5 gate to either
diffusion where a channel would form, 10.5 V from drain to source, and 1.95 V between any two
terminals of a 1.8 V device (design notes, Device ratings at 4.8 V).

All five planted faults were caught in that run: the crossed mixer inputs of the drawn core by LVS
(signoff/core.toml), the mixer fed from its own replica by the coupling factor, the integrators'
references drawn from the wrong resistor unit by the model's SNR, and in the logic the window one
TCK period long by the logic bench and TDO left out of reset by the reset test.

That CI run took 2,538 s of wall time for the test command and 236 CPU-minutes (the `times` that
.ci/run prints), with seven whole-circuit runs at once beside the core's one. The CI run of commit
8d3cbd5, the same benches with four runs at once and the ratings' tone held for a period, took
3,471 s and 209 CPU-minutes on the same machine. Earlier figures came from other machines of this
kind: 2,060 s and 125 CPU-minutes for commit 6a8a8a9 on an 8-core machine, before the package, and
5,309 s and 338 CPU-minutes for commit abd9efd on the slowest machine that has run CI, which runs
the idle, testmode and tone benches about 2.3 times slower than the machine of commit 0608289. On
that machine this CI is estimated at 95 to 110 minutes, within CI's 120; the aim of 30 minutes and
180 CPU-minutes is not met and stands on the open list (ci_time, design notes, Simulation time of
CI). In the run of commit 0608289 the model bench took about 130 to 180 s a corner and the flow bench
about 70 s, from the times of their run folders' files, and the logic bench under a second.


## Set-up and use

Two commands do all the set-up on a fresh machine of this kind. The first runs the main job, the
idle bench of the whole circuit at the typical corner, and prints the idle frequency
(`frequency_khz`), the edge skew between the outputs (`skew_deg`) and the battery current
(`battery_ma`). The second passes the tests.

```
make idle
make test
```

`make test` runs the project's pytest tests and then `signoff run` on each configuration in
signoff/. `signoff` is a tool that the project needs: it is the sign-off of the project and is
installed on the machine. Its last line is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure stands on the list of open items, signoff/pending, which
CI prints. CI runs `bash .ci/run`, which installs what the tests use and calls `make test`.

The machine provides ngspice 45 with its Verilator build script, Verilator, Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, the sky130A kit under $PDK_ROOT and
`signoff`. `make setup` installs the Python packages of requirements.txt
(numpy, scipy, numba, matplotlib, pytest, gdstk), and `.ci/run` also installs make, g++,
rsync and patch from Debian's packages.

Other targets: `make cosim` builds the test-mode logic for ngspice's d_cosim with Verilator,
`make rating` writes build/rating.spice, the device-rating probes that the battery and rating
benches include,
`make tables` writes the gm/ID and delay tables that the cells were sized from, `make crossover`
runs the behavioural study of the coupled loops, `make trade` prints the loop model's figures for
each candidate integrator network, `make recovery` runs the recovery from a clipping input at tt
and ss_cold and prints the time to lock (`recovery_us`), `make blocks` runs each block bench
at the typical corner, `make logic` runs the test-mode logic's self-checking bench and reset test in
Icarus, `make flow` runs the OpenROAD flow of the test-mode logic, and `make plots` remakes the
datasheet's plots from an idle and a tone run at tt. Four more targets make the records of doc/records.rst, outside CI:
`make crossings` runs the idle, battery, stability and block benches at seven crossings of the
specification's ranges, `make montecarlo` runs 50 mismatch samples of the idle bench and of the
comparator and op-amp offset benches at tt, and `make idlenoise` runs the 400 us idle record at tt,
nominal and with six mismatch samples, and prints the speaker's noise over 3 to 20 kHz, and
`make thd1k` runs the 1 kHz tone at 0.1 W for 1.1 ms at tt and prints its THD and THD+N. `JOBS`
sets how many simulations each runs at once (8 by default). A single bench at one corner runs with
`signoff sim signoff/samtern.toml BENCH --corner tt`. `make layout` draws the modulator core and
its blocks into build/gds/, and `make picture` remakes doc/core_layout.png from the drawn core.
After `make extract`, `python3 layout/couplings.py build/extracted/core.spice` lists the largest
capacitances between nets of side p and nets of side m, which must stay small for the loops to run free
with SYNC_OFF high. With `--mirror` it lists each capacitance of a net of one side that differs from its
twin's on the other side by more than 0.5 fF and 0.5 %, and with `--shared` the capacitances from either
side to THH, THL, VTM, VREF and NTM.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: opamp, comparator_high, comparator_low, latch, window, driver, bridge (with its decoupling), sense, bias, supervisor, decap (the control rail's decoupling), and the parents core.spice and samtern.spice |
| benches/ | the whole-circuit decks (idle, battery, tone, rating, testmode, startup, stability, overload, recovery), their shared board with the package and start files, measure.py, which takes the figures from the waveforms, and rating.py, which writes the device-rating probes from the cells |
| benches/blocks/ | one bench a block, for its budget at one corner |
| benches/logic/ | the test-mode logic's self-checking bench, its model and the reset test (Icarus) |
| rtl/ | the test-mode logic and its d_cosim wrapper |
| model/ | the behavioural model of the whole circuit and its characterisation bench |
| flow/ | the OpenROAD flow script of the test-mode logic and its constraints |
| tools/ | the gm/ID and delay table generator and the datasheet's plots |
| layout/ | the gdstk script that draws the modulator core, the scripts of its picture, its reduction for simulation and its list of couplings between the sides |
| signoff/ | the configurations, the locked limits and the open items, and records/sweeps.toml for the records made outside CI |
| doc/ | datasheet, design review, design notes, records, the picture of the drawn core and the datasheet's plots |
| tests/ | pytest tests, tests/faults/ the planted faults |
