Design review
=============

The plan was reviewed before design work against the requirements alone. Each reviewer worked concrete
cases through it at the worst corner and reported only faults shown by a failing case. The plan was fixed
as below, and no requirement was eased. A second reading of the plan added the cases S1 to S4.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At 0.7 V the 20 kohm load takes 35 uA of a 55 uA output branch at ss_cold. The second pole falls
       to about 1.9 MHz, phase margin to about 37 degrees, and the level-dependent gain gives 70 to 110 uV
       of second harmonic.
     - serious
     - The output driver keeps at least twice the load current at 0.7 V at ss_cold, with 50 dB or more
       in the first stage. The buffer is budgeted at 450 uW.
     - buffer_ac at 0.3, 0.5 and 0.7 V, every corner, -10 and 70 C (65.9 degrees at worst, schematic).
       The DC sweep into the model is not yet run.
   * - R2
     - One mid-scale conversion at power-down entry leaves CH up to 67 mV off after code 4095, because
       the hold keeps a third of the old value. Wake-up then takes six or seven conversions.
     - serious
     - Nine two-clock preset cycles at wake leave 10 uV.
     - wake, code 4095 before power-down, every corner. The run with code 0 is not yet run.
   * - R3
     - For a mid-scale word only the last cycle has a choice. Toggling it moves the output by 150 to
       300 uV at 0.3% ratio error, so a wake-up never settles to 100 uV.
     - serious
     - The last cycle's choice is held and the loop frozen from wake-up until the first word that is not
       mid-scale (amended by S2).
     - rtl (preset and mid-scale checks). The model's wake trace and a mismatch wake run are not yet run.
   * - R4
     - Power-down came from the clocked logic, so a stopped clock kept 95 uA flowing. With AVDD up before
       DVDD the shifters could close two switches from VREFP to VREFN.
     - serious
     - PD is level-shifted directly and opens every switch, clamps the bias and turns the buffer off
       without the clock. The shifters power up with the switches open and power-down asserted.
     - wake, and the stopped-clock and AVDD-first runs in Runs outside CI.
   * - R5
     - At code 0 every bit coefficient is zero, the loop runs open and its states grow. After a clip the
       selector can keep one sign for hundreds of samples.
     - serious
     - Loop states saturate at the bound implied by an NTF peak gain of 1.5.
     - rtl (2000 samples at code 0 and at 4095). The model's SNDR after overload is not yet run.
   * - R6
     - Charge switches sized at ss_cold leave only 7 time constants at ss, 2.97 V, 70 C with cap wcs. The
       residue of 6e-4 is common to both roles and is not shaped.
     - serious
     - Charge path at most 140 ohm at that point, giving 14 time constants. The model takes the residue
       from a block deck.
     - charge residue run at ss, 2.97 V, 70 C, 2.5e-7 against e^-11 (Runs outside CI).
   * - R7
     - About 38 lv gates on DVDD leak 150 to 225 nA at 70 C in power-down against 200 nA for everything.
     - serious
     - An hv PMOS header cuts the phase generator and the shifters' input stages from DVDD in power-down.
     - wake at every corner, with each supply's part of pd_current_na printed (8.5 nA at ff_hot,
       schematic).
   * - R8
     - A single hold and reset switch on one node gives 19 to 32 fF of unequal parasitics, 0.12 to 0.22%
       of 16 pF, against a 0.3% ratio budget.
     - serious
     - One hold and one reset switch on each node, driven together.
     - ratio, 30 mismatch samples at tt (0.060% at 3 sigma, schematic). The core is not drawn yet, so the
       extracted systematic part is not yet run.
   * - R9
     - The benches add to 165 CPU minutes, and nine long whole-circuit runs need two waves on eight
       cores.
     - serious
     - The agreement comes from the convert run itself. Faults aim at short benches. A 2 us slice at
       ss_cold is timed first.
     - 2 us slice at ss_cold (234 s) and the tolerance trials in the Design notes, section Run time of the
       whole circuit. The whole-circuit runs take over an hour each.
   * - R10
     - The kT/C line was miscalculated. The exact recursion gives kT (1/C + 1/CH), 5.85 uV at cap bcs.
     - minor
     - Table corrected. The model uses the exact recursion.
     - model ktc_noise_uv, not yet built.
   * - R11
     - A full-span step never reaches its final code in one sample, because the hold keeps a third of the
       old value, so settling against the code's final value reads about 11 us.
     - minor
     - Settling is measured to VOUT just before the next hold edge, on the two largest hold steps.
     - buffer_settle, with a known-answer test of the measurement on an RC step in both directions.
   * - R12
     - Incomplete charge and the nodes' junction curvature give 2.8 and 2.5 uV of harmonics, and the model
       had no term for either.
     - minor
     - Budgeted. The model takes both from block decks at each corner.
     - model, not yet built.
   * - S1
     - Coupling between the C1 and C2 nodes moves the floating node when the other is charged. The error
       has the same sign in both roles, so it is not shaped, and 6 fF gives about 71 dB. The ratio bench
       swaps roles, which cancels it.
     - serious
     - The array must shield the C1 and C2 nodes from each other, and the role-independent share error
       must be measured on the extracted core and taken into the model.
     - not built yet (layout and model), listed as pending.
   * - S2
     - Freezing the loop at every mid-scale word turns the ratio error into a fixed 300 uV error at code
       2048, which a quiet sine near mid-scale turns into harmonics.
     - serious
     - Code 2048 runs through the loop like any other code. The choice is held only from wake-up until
       the first word that is not mid-scale.
     - rtl (mid-scale checks). The model's low-level sine is not yet built.
   * - S3
     - If CLK stops with PD, neither synchroniser flip-flop sees PD, the preset is skipped and wake-up
       takes about 10.1 us.
     - serious
     - PD sets both synchroniser flip-flops asynchronously, and they release through CLK.
     - rtl (power-down with a stopped clock), and the whole-circuit stopped-clock run in Runs outside
       CI.
   * - S4
     - The active-power figure leaves out the logic, which d_cosim runs without current. Blocks at
       760 uW and logic at 80 uW would read 760 uW and pass.
     - serious
     - The routed logic's power at 12.288 MHz must be added to active_power_uw before it is judged.
     - not built yet (logic flow), listed as pending.
