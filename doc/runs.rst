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

Wake-up with the clock stopped
------------------------------

benches/outside/wake_clock_stopped.sp is the wake deck with the SoC's clock gated by a kit AND cell two cycles
after PD rises and restarted at the release, so the logic sees PD only through the asynchronous set of its
synchroniser.

At tt the logic ran its nine preset cycles after the release and the output reached 100 uV of its final
held value 1.46 us after it, as in the wake bench with the clock running. The power-down current was 0.26 nA
(0.11 nA from AVDD, 0.14 nA from DVDD) with the clock stopped. The ss_cold and ff_hot corners were not run.
