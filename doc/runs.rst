Runs outside CI
===============

These runs are kept out of `make check` because they are long or because they check a case once rather than
a limit. Each is a schematic run of `signoff sim` on benches/outside/outside.toml (or on signoff/hulda.toml
where named), and can be repeated with `make outside`. The charge residue, AVDD-first, DVDD-removal and
crossings runs below were repeated on commit 7f2af76, whose phase generator pulls phi1b up from DVDD, and
whose core, buffer and bias are those of every later commit (extracted core, other blocks schematic). The
bias, buffer and ratio benches of the crossings ran on commit 941fa96, which has the same blocks.

Charge residue
--------------

benches/outside/charge_residue.sp closes the C1 charge switch from VREFN to VREFP through the real level
shifter and compares the C1 node at the end of a phi1 (half a clock less two 2 ns gaps) with its value
390 ns later, with the switch still closed.

.. list-table::
   :header-rows: 1

   * - Point
     - Residue
     - Limit
   * - ss, 2.97 V, 70 C, cap wcs
     - 2.5e-7
     - e^-11 = 1.67e-5

The run prints 2.5e-7, but that is below what the simulator resolves. At reltol 1e-6 ngspice resolves about
0.7 uV at 0.7 V, about 2e-6 of the 0.4 V step, so the run shows the residue to lie below 2e-6, eight times
under the limit. The deck ran at reltol 1e-5 before, which resolves only about the limit itself, and
reltol 1e-7 stops with a timestep too small. `signoff sim benches/outside/outside.toml charge_residue
--corner ss_cold --at temp=70` with the deck at reltol 1e-6 (extracted core) gave 2.5e-7 on commit fba7e43
and again on commit 7f2af76, the redrawn core.

AVDD before DVDD
----------------

benches/outside/avdd_first.sp ramps AVDD from 0 V to its corner value in 100 us with DVDD and every logic
input at 0 V, and is judged from the start of the ramp. The only PMOS of the core is the share gate's half,
kept off, whose terminals are both on the capacitor nodes, so no n-well takes current from VREFP. These are
`signoff sim benches/outside/outside.toml avdd_first` on commit 7f2af76 (extracted core, other blocks
schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - out of VREFP, largest
     - into VREFP, largest
     - into VREFN, largest
     - AVDD current at the end
     - pd_av at the end
     - Sum of switch gates, largest
   * - tt
     - 1.2 nA
     - 1.3 nA
     - 1.3 nA
     - 2.1 nA
     - 3.3 V
     - 0.47 V
   * - ss_cold
     - 1.6 nA
     - 3.5 nA
     - 3.4 nA
     - 1.7 nA
     - 2.97 V
     - 0.55 V
   * - ff_hot
     - 0.34 nA
     - 0.35 nA
     - 0.35 nA
     - 11.2 nA
     - 3.63 V
     - 0.19 V

No switch closes and power-down stays asserted, so nothing flows from VREFP to VREFN. The first cut, whose
switches were transmission gates, drew up to 99.9 uA from VREFP at the start of the ramp.

DVDD removal
------------

benches/outside/dvdd_removal.sp converts with simple sources in place of the logic and takes DVDD from its
value to 0 V between 2.2 us and 2.7 us, during a conversion. The detector is copied beside the circuit on
its own supply meter to read its current. `signoff sim benches/outside/outside.toml dvdd_removal` on commit
7f2af76 (extracted core, other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Detector current with DVDD up
     - pd_av asserted after DVDD crosses half
     - AVDD current after the removal
     - Detector current after the removal
   * - tt
     - 15.2 nA
     - 0.081 us
     - 5.7 nA
     - 1.2 nA
   * - ss_cold
     - 2.5 nA
     - 0.245 us
     - 5.0 nA
     - 1.0 nA
   * - ff_hot
     - 39.0 nA
     - 0.045 us
     - 11.7 nA
     - 1.3 nA

After the removal pd_av sits at AVDD, every switch gate below 1 uV and VOUT within 0.04 mV of 0 V at every
corner. The first cut kept its switch states and drew 140.7 uA from AVDD with DVDD gone.

Timing slice at ss_cold
-----------------------

Before the full whole-circuit runs, 2 us of the convert deck were run at ss_cold with gear integration and
reltol = 1e-4, the tolerance that the 50 uV windows of the benches need. It took 234 s while five other
simulations shared the machine, so a whole convert run of 25.2 us takes over an hour. The design notes keep
the settings tried to shorten it, under Run time of the whole circuit.

Integration setting of the whole-circuit decks
----------------------------------------------

The nine-word convert deck was run whole with `signoff sim` at each corner with the configuration's setting
(gear, reltol 1e-4) and with four others added to the deck, three to six runs sharing the eight cores. Each
other setting is compared with gear at 1e-4 on the output read 2 ns before every hold edge of the run, nine
preset holds and ten conversions, and on the first 2 us alone. A setting is kept only below 10 uV at every
corner.

.. list-table::
   :header-rows: 1

   * - Setting
     - Run time, tt / ss_cold / ff_hot
     - Largest difference, whole run
     - Largest difference, first 2 us
   * - gear, reltol 1e-4 (kept)
     - 21.9 / 23.3 / 21.8 min
     - reference
     - reference
   * - gear, reltol 2e-4
     - 18.5 / 19.5 / 18.1 min
     - 7.1 / 3.7 / 13.3 uV
     - 4.5 / 3.5 / 2.4 uV
   * - trap, reltol 1e-4
     - 19.6 / 21.3 / 19.7 min
     - 5.1 / 5.0 / 4.8 uV
     - 4.2 / 3.1 / 3.0 uV
   * - trap, reltol 2e-4
     - stopped with 'timestep too small' at 2.04 us at tt; 15.4 and 14.2 min at the other corners
     - not compared
     - not compared
   * - trap, reltol 3e-4
     - 12.0 / 12.9 / 11.9 min
     - 16.5 / 9.9 / 13.4 uV
     - 2.4 / 4.2 / 2.5 uV

The larger differences all fall on the full-scale steps (4094, 4095 and the zeros after them), so a 2 us
slice, which holds only the preset, does not show them. Only trap at 1e-4 stays below 10 uV, and it saves
about a tenth of the time, so the decks keep gear at 1e-4. No setting brings a convert run under 20 CPU
minutes at every corner.

Logic time tolerance of the convert deck
----------------------------------------

The logic's bridges make ngspice force trtol to 1, and `set xtrtol` raises it again. The first 6.9 us of the
convert deck (the power-up, the preset and two conversions) were run with ngspice on copies of the convert
run folders of make check of commit 19a8d8a (extracted core, other blocks schematic), and the output 2 ns
before each hold edge was compared with that make check's own run. The copy at xtrtol 1 reproduced it
exactly. The CPU times are from ngspice runs that shared the eight cores with six to ten others.

.. list-table::
   :header-rows: 1

   * - xtrtol
     - CPU time, tt / ss_cold / ff_hot
     - Largest difference, preset holds
     - Largest difference, conversions
   * - 1 (reference)
     - 1049 s / not run / not run
     - 0 uV
     - 0 uV
   * - 2 (kept)
     - 890 s / 794 s / 773 s
     - 6.7 / 7.9 / 6.3 uV
     - 6.8 / 8.0 / 6.8 uV
   * - 5
     - 597 s / 604 s / 574 s
     - 18.4 / 19.6 / 20.2 uV
     - 21.1 / 25.7 / 18.5 uV

Only xtrtol 2 stays below the 10 uV that the decks allow, so the convert deck runs at 2 and saves about 15%
of its time. The sample before the first hold, taken while the buffer starts, moved 18.9 uV at ss_cold and
is not a held output. The slice holds no full-scale step, where the whole-run comparison above found the
largest differences, so the make check figures of the convert bench are the test of the setting.

Crossings of the corners
------------------------

`make crossings` runs each block's shortest benches (phase, bias_startup, buffer_ac, buffer_settle and
ratio) once at five points that cross the corners' supply, temperature and passives, from
benches/crossings/crossings.toml. Each point runs at its own temperature, with the nominal run and three
mismatch samples (the ratio figure is the 3-sigma spread of those three). The figures below are the nominal
runs of commits 7f2af76 (phase) and 941fa96 (the others), extracted core and other blocks schematic. Every row
of signoff/hulda.toml that these benches carry was met at every point. The largest non-overlap of a
mismatch sample was 3.84 ns, at ss, 2.97 V and 70 C.

.. list-table::
   :header-rows: 1

   * - Point
     - Non-overlap
     - Reference, start-up, overshoot
     - Phase margin, GBW, driver current
     - Settling
     - Ratio error, 3 sigma of 3
   * - ff, 2.97 V, 70 C, passives bcs
     - 2.34 to 2.58 ns
     - 6.19 uA, 0.148 us, 0.04%
     - 106.2 deg, 17.1 MHz, 135 uA
     - 0.290 us
     - -0.042% to +0.042%
   * - ss, 2.97 V, 70 C, passives wcs
     - 3.24 to 3.73 ns
     - 4.72 uA, 0.126 us, 0.05%
     - 105.3 deg, 11.1 MHz, 101 uA
     - 0.351 us
     - -0.042% to +0.040%
   * - ff, 3.63 V, -10 C, passives bcs
     - 1.81 to 1.89 ns
     - 5.59 uA, 0.086 us, 0.05%
     - 96.3 deg, 25.0 MHz, 118 uA
     - 0.272 us
     - -0.043% to +0.042%
   * - tt, 3.3 V, 25 C, passives wcs
     - 2.63 to 2.76 ns
     - 4.38 uA, 0.049 us, 2.16%
     - 103.4 deg, 13.4 MHz, 92 uA
     - 0.318 us
     - -0.042% to +0.040%
   * - tt, 3.3 V, 25 C, passives bcs
     - 2.22 to 2.47 ns
     - 5.83 uA, 0.121 us, 0.05%
     - 102.7 deg, 20.2 MHz, 125 uA
     - 0.282 us
     - -0.042% to +0.043%

The phase margin and GBW are the smallest over the three input levels. No block stopped working at these
points, so no row was added to the configuration for them.

Wake-up with the clock stopped
------------------------------

benches/outside/wake_clock_stopped.sp is the wake deck with the SoC's clock gated by a kit AND cell two cycles
after PD rises and restarted at the release, so the logic sees PD only through the asynchronous set of its
synchroniser. `signoff sim benches/outside/outside.toml wake_clock_stopped` on commit 9aa7193 (extracted
core, other blocks schematic), with the deck run to 16.3 us so that the wake bench's post can judge it:

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up
     - Power-down current (AVDD, DVDD)
     - Last three held values, spread
   * - tt
     - 2.43 us
     - 38.8 nA (38.2, 0.50)
     - 1.8 uV
   * - ss_cold
     - 2.43 us
     - 26.1 nA (26.0, 0.06)
     - 1.8 uV
   * - ff_hot
     - 2.10 us
     - 83.5 nA (69.4, 14.1)
     - 9.4 uV

The wake-up times equal those of the wake bench with the clock running, on commit 9ae3a18. The deck keeps trtol at 1, and each corner took about
40 minutes while the machine ran a make check beside it.

Run times of make check
-----------------------

One `.ci/run` on a clean clone of commit 9aa7193, with an empty HOME, took 73.5 minutes on eight cores and
382 CPU minutes. signoff/hulda.toml ended SIGNOFF OPEN and signoff/core.toml SIGNOFF PASS. For its first
60 minutes the three stopped-clock wake runs above (trtol 1) shared the cores with it, so its wall time and
the spans below are longer than a make check alone would take. report.json gives the spec check as 3463 s and
the planted faults as 119 s, and no time for each run, so the times below are the spans between each run
folder's first and last file. The tests, `make flow` (8.4 minutes of it) and signoff/core.toml took the
first 11 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - convert, transient at xtrtol 2 with the model's block decks beside it
     - 47.6 min
     - 47.8 min
     - 38.8 min
   * - wake, xtrtol 7
     - 27.2 min
     - 27.0 min
     - 26.2 min
   * - model, -10 and 70 C
     - 20.7 and 19.6 min
     - 19.5 and 18.9 min
     - 21.0 and 19.5 min
   * - phase
     - 4.1 min
     - 4.1 min
     - 3.7 min
   * - pd_stopped
     - 1.5 min
     - 1.4 min
     - 1.2 min

The run folders show eight runs starting together: the convert runs at tt and ss_cold and the six model
points. The convert run at ff_hot and the wake runs started only as model points ended, about 21 and 29
minutes into the spec check, and the convert run at ff_hot ended last. The 30 ratio samples took 8.8 minutes together.
The planted CH fault stops after the nodes deck, about 5 s a point.

A second `.ci/run` on a clean clone of commit 7e7090b, which differs from 9aa7193 only in documents and the
pending list, ran with nothing beside it: 64.7 minutes and 387 CPU minutes, the spec check 2924 s and the
planted faults 92 s, with every figure of its report.json equal to those of 9aa7193. Its spans were 38.5,
39.2 and 33.0 minutes for convert at tt, ss_cold and ff_hot, 25.1, 25.5 and 24.1 minutes for wake, and
15.6 to 17.3 minutes for each model point.

A third `.ci/run`, on a clean clone of commit 8e11df5, which differs from 7e7090b only in documents, the
pending list and a comment of the buffer netlist, ran with nothing beside it in the same environment: 29.9
minutes and 163 CPU minutes, the spec check 1242 s and the planted faults 59 s. The tests, `make flow` and
signoff/core.toml took the first 8.1 minutes. Its spans were 15.8, 15.8 and 14.3 minutes for convert at tt,
ss_cold and ff_hot, 10.3, 10.3 and 10.0 minutes for wake, and 6.4 to 6.8 minutes for each model point. Its
per-corner values of SNDR, model agreement, held error, offset, gain error, active power, wake-up, output
peak, both power-down currents, buffer phase margin and the flow and logic rows were compared with the
README's results table from 9aa7193 and are the same, so the shorter times point to the host rather than to
less work.
