Runs outside CI
===============

These runs are kept out of `make check` because they are long or because they check a case once rather than
a limit. Each is a schematic run of `signoff sim` on benches/outside/outside.toml (or on signoff/hulda.toml
where named), and can be repeated with `make outside`.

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

AVDD before DVDD
----------------

benches/outside/avdd_first.sp ramps AVDD from 0 V to its corner value in 100 us with DVDD and every logic
input at 0 V. Below about 0.7 V of AVDD the references forward-bias the n-wells of the PMOS switches, so
VREFP delivers up to 100 uA into the unpowered AVDD rail at the start. From 40 us (1.3 V) on the figures are:

.. list-table::
   :header-rows: 1

   * - Corner
     - VREFP current
     - VREFN current
     - AVDD current at the end
     - pd_av at the end
     - Sum of switch gates, largest
   * - tt
     - 0.17 nA
     - 0.33 nA
     - 0.09 nA
     - 3.3 V
     - 0.30 V
   * - ss_cold
     - 0.16 nA
     - 0.31 nA
     - 0.02 nA
     - 2.97 V
     - 0.42 V
   * - ff_hot
     - 0.21 nA
     - 0.50 nA
     - 5.0 nA
     - 3.63 V
     - 0.22 V

No switch closes and power-down stays asserted, so nothing flows from VREFP to VREFN.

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

Wake-up with the clock stopped
------------------------------

benches/outside/wake_clock_stopped.sp is the wake deck with the SoC's clock gated by a kit AND cell two cycles
after PD rises and restarted at the release, so the logic sees PD only through the asynchronous set of its
synchroniser.

At tt the logic ran its nine preset cycles after the release and the output reached 100 uV of its final
held value 1.46 us after it, as in the wake bench with the clock running. The power-down current was 0.26 nA
(0.11 nA from AVDD, 0.14 nA from DVDD) with the clock stopped. The ss_cold and ff_hot corners were not run.

Run times of make check
-----------------------

One `.ci/run` on a clean clone of commit 0f47901, with an empty HOME, took 20.8 minutes on eight cores and
128.6 CPU minutes, and ended SIGNOFF OPEN. report.json gives the spec check as 1240 s and no time for each
run, so the times below are the spans between each run folder's deck and its log.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - convert
     - 19.4 min
     - 20.7 min
     - 18.5 min
   * - wake
     - 15.1 min
     - 15.8 min
     - 14.2 min
   * - phase
     - 2.1 min
     - 2.2 min
     - 2.1 min
   * - buffer_settle, each temperature end
     - 1.4 to 1.5 min
     - 1.4 to 1.6 min
     - 1.4 to 1.5 min

The 30 ratio samples took about 21 s each.
