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

The first transistor cut was then reviewed as a whole circuit, from its netlists, decks, measurement code,
logic and testbenches and from short block runs at the three corners. The cases W1 to W12 came from that
reading and N1 to N5 from a second reading of the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Code 4094 after code 1: the hold opened 81 ns after it closed, with VOUT still 23 mV above CH, and
       the gate charge of the input pair then pulled CH by 1.45 mV. The fit left 5.7 LSB at tt.
     - serious
     - The hold and share requests stay asserted through clocks 13 to 15, and the phase generator keeps the
       hold gate closed across the clock edges inside the hold (latched request and the next request).
     - convert_tt and convert (0.037 LSB at tt, 0.047 LSB at ss_cold, 0.037 LSB at ff_hot, schematic,
       make check of commit 0f47901). Project row hold_closed on the phase bench: 100% of AVDD at every
       corner in that run, 0% with the old phase generator (`signoff sim` at tt).
   * - W2
     - One whole-circuit run took about 100 CPU minutes and make check 98.5 of CI's 120 minutes.
     - serious
     - The convert deck takes nine words, one warm-up word and eight judged, and runs to 14.9 us instead of
       25.5 us. Trap integration, a shorter wake deck and leaner shifters and phase generator are not made
       yet.
     - per-run times of make check of commit 0f47901: 20.8 minutes in all, 128.6 CPU minutes, convert 18.5
       to 20.7 minutes a corner, wake 14.2 to 15.8. report.json gives only the spec check's 1240 s, so the
       per-run times are read from the run folders' file times. Convert at ss_cold is still over 20
       minutes.
   * - W3, N3
     - At PD release VOUT jumps to 1.59 V and AVDD draws 4 mA. The start-up injector stays on, and the
       output source floods the load with the driver gate clamped low.
     - serious
     - not made yet
     - not yet run (wake.vout_peak_v), listed as pending.
   * - W4
     - The hold switches have dummies on the C1 and C2 side only, which gives about -10 mV of offset,
       +0.45% of gain and a 10 mV dip at each hold edge.
     - moderate
     - not made yet
     - not yet run (glitch area in convert), listed as pending.
   * - W5, N5
     - DVDD lost with AVDD up leaves the shifters latched and 140.7 uA flowing from AVDD.
     - serious
     - not made yet (DVDD-presence detector)
     - not yet run (DVDD-removal run), listed as pending.
   * - W6
     - A dead or flat VOUT gave held_error_lsb 0, wake_us 0 and settle_us 0.
     - serious
     - The fit fails on held outputs that span less than half the reference span, on a fitted gain more
       than 5% from the ideal and on a hold memory outside 0.2 to 0.5. Settling fails on a hold step
       under 0.2 V, and wake-up fails on a final value more than 30 mV from mid-scale.
     - tests/test_measure.py: flat, dead and wrong-level waveforms for each measurement, all of which
       must fail.
   * - W7
     - While AVDD ramps through 0 to 0.7 V, 99.9 uA flows out of VREFP through the PMOS halves' n-wells.
     - moderate
     - not made yet
     - not yet run (AVDD-first run judged from its start), listed as pending.
   * - W8
     - The logic's requests get their hold margin after the CLK falling edge from delay cells in the
       benches, outside the macro.
     - serious
     - not made yet
     - not yet run, listed as pending.
   * - W9
     - The RTL testbench passes a DIN capture one clock late and another seed, and PD steers clocked
       flip-flops asynchronously.
     - moderate
     - not made yet
     - not yet run (the two mutations as planted faults), listed as pending.
   * - W10
     - The output driver keeps 52.9 uA at ss_cold and -10 C, 1.5 times the 35 uA load at 0.7 V.
     - moderate
     - not made yet
     - not yet run (driver current in buffer_ac), listed as pending.
   * - W11
     - The buffer gives 8.1 uV rms in band at tt with its input on CH, against 4 uV, mostly 1/f noise of the
       tail bias coupled onto CH.
     - serious
     - not made yet
     - not yet run (buffer_noise), listed as pending.
   * - W12
     - The buffer's static transfer at ff_hot and 70 C bends below 0.4 V, 4.45 uV rss of harmonics on the
       test sine.
     - serious
     - not made yet
     - not yet run (buffer_dc), listed as pending.
   * - N1
     - At ss_cold the buffer can still settle after the presets and move the isolated CH by about 4 mV.
     - serious
     - not made yet (a fixed wait before the presets)
     - not yet run (wake from CH at 0.7 V at every corner), listed as pending.
   * - N2
     - In power-down an injector that turns off only on the mirrored current stays on against the clamp,
       about 1 uA at ff_hot.
     - serious
     - not made yet
     - not yet run, listed as pending.
   * - N4
     - At the planned run limits the rows and faults add to about 240 CPU minutes.
     - moderate
     - Faults stay aimed at short block decks.
     - per-run times from report.json, as for W2.
