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
     - buffer_ac at 0.3, 0.5 and 0.7 V, every corner, -10 and 70 C (96.5 degrees at worst, make check of
       commit 23e94d5), with the driver current printed (W10). The buffer now draws about 166 uA at tt,
       over its 450 uW budget, and the active power is 677 uW without the logic.
       buffer_dc sweeps the static transfer into 20 kohm and writes it for the model, which is not built
       yet.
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
     - charge residue run at ss, 2.97 V, 70 C, below 2e-6 against e^-11, the resolution of the run (Runs outside CI).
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
     - ratio, 30 mismatch samples at tt on the extracted core, and ratio_systematic in signoff/core.toml,
       mismatch off, at most 0.05% (figures in the datasheet, Characteristics).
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
     - model ktc_noise_uv at every corner and temperature end (Characteristics in the datasheet).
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
     - model. The extracted nodes' C(V) is about -41 fF/V, four times the budget, and gives 7.4 to 8.6 uV of
       second harmonic. sndr and shaping_harmonics stand in signoff/pending (Design notes, Model SNDR and
       the nodes' C(V)).
   * - S1
     - Coupling between the C1 and C2 nodes moves the floating node when the other is charged. The error
       has the same sign in both roles, so it is not shaped, and 6 fF gives about 71 dB. The ratio bench
       swaps roles, which cancels it.
     - serious
     - The array must shield the C1 and C2 nodes from each other, and the role-independent share error
       must be measured on the extracted core and taken into the model.
     - The drawn core has a grounded shield in every column gap and mirrored switch banks. signoff/core.toml
       prints the extracted C1 to C2 coupling (2.2 fF) and the role-independent share error. The model
       takes the coupling, and the share error from its own step deck with the real drivers (-1.08% at tt),
       split into switch steps, closing shifts and coupling, with a remainder under 1e-5 (model bench at tt
       and 25 C, `signoff sim signoff/hulda.toml model --corner tt --at temp=25`).
   * - S2
     - Freezing the loop at every mid-scale word turns the ratio error into a fixed 300 uV error at code
       2048, which a quiet sine near mid-scale turns into harmonics.
     - serious
     - Code 2048 runs through the loop like any other code. The choice is held only from wake-up until
       the first word that is not mid-scale.
     - rtl (mid-scale checks, against the model's vectors). The model prints a 4 LSB sine around
       mid-scale: 24.2 to 25.0 dB of SNDR and a largest tone of 7.6 to 7.9 uV over the corners at -10 and
       70 C (model bench, make check of commit 6c16a3a).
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
     - convert adds the flow's power at typical (79.4 uW, activity of a sine on the routed netlist) and
       fails without it: 756.5 uW at tt in make check of commit 6c16a3a. The first routed logic drew
       229.6 uW, and the logic now gates its clocks.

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
     - convert_tt and convert, met at every corner in make check of commit 23e94d5 (0.566 LSB at tt,
       0.502 LSB at ss_cold, 0.634 LSB at ff_hot, extracted core). The extracted core's 2.7 fF between CH
       and each capacitor node takes most of the margin that the schematic core left (0.037 to 0.047 LSB in
       make check of commit 0f47901). Project row hold_closed on the phase bench: 100% of AVDD at every
       corner, 0% with the old phase generator.
   * - W2
     - One whole-circuit run took about 100 CPU minutes and make check 98.5 of CI's 120 minutes.
     - serious
     - The convert deck takes nine words, one warm-up word and eight judged, and runs to 14.9 us. The wake
       deck runs 13.9 us. The shifters have 13 transistors instead of 17 and the phase generator 65 instead
       of 107. Gear at reltol 1e-4 is kept, because no other setting stayed within 10 uV (Runs outside CI).
     - make check of commit 6c16a3a: 44.6 minutes in all, 212 CPU minutes. convert 23.3 to 23.8 minutes a
       corner including 4 to 5 minutes of the model's block decks, wake 14.7 to 15.2, model 4.3 to 5.0 at
       each point, read from the run folders' file times (Runs outside CI, Run times of make check). The
       wake deck is 1.9 us longer than the 12 us aim and convert over its 20-minute aim, listed as pending.
   * - W3, N3
     - At PD release VOUT jumps to 1.59 V and AVDD draws 4 mA. The start-up injector stays on, and the
       output source floods the load with the driver gate clamped low.
     - serious
     - The injector is lifted through a small MIM capacitor from pdb and turned off by a mirrored copy of
       the reference, and the buffer has a 20 uA tail with a 3.75 pF Miller capacitor that slews gently.
       For about 0.8 us after the release the driver gate is tied to a diode replica of the driver, fed by a
       quarter of the output source, so the Miller capacitor is charged to the driver's bias before VOUT
       moves.
     - bias_startup prints the start-up time, the peak and the overshoot, with project rows. Project row
       vout_peak on the wake bench (at most VREFP + 50 mV): 0.696 V at tt, 0.693 V at ss_cold and 0.699 V
       at ff_hot in make check of commit 6c16a3a, against 0.787 V at ss_cold without the replica.
   * - W4
     - The hold switches have dummies on the C1 and C2 side only, which gives about -10 mV of offset,
       +0.45% of gain and a 10 mV dip at each hold edge.
     - moderate
     - Half-size dummies on CH for both hold switches.
     - convert prints offset, gain error and the glitch area after each hold opening at every corner
       (datasheet, Characteristics). The first run with them gave -1.0 mV and +0.073% at tt.
   * - W5, N5
     - DVDD lost with AVDD up leaves the shifters latched and 140.7 uA flowing from AVDD.
     - serious
     - DVDD-presence detector hulda_det on AVDD, with a diode-starved static current, forcing the
       power-down shifter.
     - DVDD-removal run in make outside at every corner (Runs outside CI): power-down asserted 0.05 to
       0.25 us after DVDD crosses half its value, AVDD current afterwards 4.7 to 10.2 nA.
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
     - Every switch is NMOS alone with NMOS dummies, because no PMOS half helps at 0.3 to 0.7 V.
     - AVDD-first run judged from its start at every corner (Runs outside CI): at most 2.4 nA out of
       VREFP.
   * - W8
     - The logic's requests get their hold margin after the CLK falling edge from delay cells in the
       benches, outside the macro.
     - serious
     - Every request enters hulda_phase through an rppd and MIM delay, so the request being replaced is
       seen until phi1 has fallen.
     - phase bench with requests launched at the CLK falling edge through one sg13g2_buf_1 each, and the
       whole-circuit benches with one sg13g2_buf_1 on each logic output. The old phase generator fails the
       phase bench at ss_cold.
   * - W9
     - The RTL testbench passes a DIN capture one clock late and another seed, and PD steers clocked
       flip-flops asynchronously.
     - moderate
     - DIN is valid only from the rise of LOAD to 0.3 ns after the capture edge, the reference starts from
       zero states and the specified seed, and a third flip-flop gives the clocked logic the synchronised
       request.
     - tests/faults/rtl_late_capture.patch and tests/faults/rtl_other_seed.patch, [[fault]] entries that
       must fail spec:rtl_bench (170,264 and 6,535 failures in make rtl-bench).
   * - W10
     - The output driver keeps 52.9 uA at ss_cold and -10 C, 1.5 times the 35 uA load at 0.7 V.
     - moderate
     - 140 uA output source.
     - buffer_ac prints driver_ua, project row buffer_driver (at least 70 uA) at every corner and both
       temperature ends.
   * - W11
     - The buffer gives 8.1 uV rms in band at tt with its input on CH, against 4 uV, mostly 1/f noise of the
       tail bias coupled onto CH.
     - serious
     - The pair's well moved from the tail to AVDD, a 640u/1u pair and a 32u/16u mirror.
     - buffer_noise (.noise, an estimate), project row buffer_noise (at most 4 uV) at every corner and both
       temperature ends.
   * - W12
     - The buffer's static transfer at ff_hot and 70 C bends below 0.4 V, 4.45 uV rss of harmonics on the
       test sine.
     - serious
     - The body effect of the well on AVDD keeps the pair saturated at 0.3 V.
     - buffer_dc, project row buffer_harmonics (at most 1.5 uV) at every corner and both temperature ends;
       the swept transfer is written for the model.
   * - N1
     - At ss_cold the buffer can still settle after the presets and move the isolated CH by about 4 mV.
     - serious
     - The logic keeps the switches open for one frame after a PD release before the presets.
     - wake at every corner with CH at 0.7 V when power-down starts; the RTL testbench checks the wait.
   * - N2
     - In power-down an injector that turns off only on the mirrored current stays on against the clamp,
       about 1 uA at ff_hot.
     - serious
     - pd holds the injector's sense node at VSS.
     - bias_startup prints the bias's own power-down current, project row bias_pd (at most 25 nA), and
       pd_current at every corner.
   * - N4
     - At the planned run limits the rows and faults add to about 240 CPU minutes.
     - moderate
     - Faults stay aimed at short block decks.
     - per-run times from report.json, as for W2.

The drawn core, the model and the flow were then read again as a whole, on copies of the tree: a trial of
the nodes' C(V) on the schematic core through the model, decks and words that the project never used, the
configurations, tests and flow reports, and whole-circuit slices with a long wake run and a stopped-clock
power-down run. The cases X1 to X9 came from that reading, and X10 from a later whole-circuit run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - The extracted nodes fell 41 fF/V from 0.25 to 0.75 V, from junctions, from the channels of dummies
       that are on while the node floats, and from switch overlaps. Equal C(V) on both nodes leaves a
       term in the square of their difference in every share, which no role choice shapes: 8.6 uV of
       second harmonic, 76.26 dB at ff_hot and 70 C and 15.3 dB of harmonic suppression.
     - serious
     - Dummies only on the share switch and on both sides of the hold switches. The PMOS half of the
       share gate, 21 fingers of 68 um kept off with its gate and well on AVDD, cancels the remaining
       slope with its p+ junctions.
     - nodes bench, rows node_cv_n1 and node_cv_n2 and their mended copies (at most 5 fF/V at every corner
       and both temperature ends), sndr and shaping_harmonics.
       In make check of commit adf6dcb the mended copy gave -3.21 to +3.17 fF/V. The model gave 79.26 to
       80.86 dB and 22.4 to 34.8 dB of suppression over the six points, four of them rerun on commit
       f4b4f07 (see Datasheet).
   * - X2
     - 45 extracted fingers carried as=0, and the kit's hv MOS wrapper computes default junctions for
       them, so about 7 of the 41 fF/V were counted twice. A cancellation sized on that netlist alone
       would over-cancel in silicon.
     - moderate
     - The nodes bench also simulates a copy of the extracted netlist with those fingers at a tiny
       non-zero area. The redrawn core showed a second extractor fault: the diffusion of a net that no
       finger claims, the PMOS's p+ included, is given to one NMOS finger as about 155 um2 of extra n+
       junction. The copy gives that finger the junction of its other side, and the model takes the
       nodes' C(V) from the copy.
     - nodes bench (zero_area_fingers, lumped_junctions), rows node_cv_n1_mended and node_cv_n2_mended;
       node_cv_n1 and node_cv_n2 on the netlist as extracted stand in signoff/pending with a reason
       that starts with 'tool:'.
   * - X3
     - The share and hold step tables came from three events fitted by an exact quadratic, which put a
       14 uV false bow into the model at ss_cold.
     - moderate
     - Every step table has five levels or more from 0.3 to 0.7 V and is fitted by least squares at a
       lower degree, with the fit's residual printed.
     - tests of the fit with a known answer (tests/test_model_conversion.py); model bench prints the
       residuals.
       The fits left at most 3.0 uV rms in make check of commit adf6dcb.
   * - X4
     - CH moved while it held: the extracted core coupled it 8.17 fF to VREFP, 2.72 fF to each node and
       about 2.5 fF to each hold gate, and the model held it constant. On ten words that the project never
       used the model agreed within 73.0 uV rms, with single words 100 to 111 uV off.
     - serious
     - The hold switches and CH's dummies sit under CH with grounded Metal1 over their gates, and only CH
       leaves them toward the array. The model moves CH through its extracted couplings as the next
       conversion moves the nodes, and both the convert bench and the model give the frame average of
       VOUT beside the held value.
     - coupling bench, row ch_coupling (at most 0.5 fF); convert rows agreement_frame and
       agreement_frame_spread (at most 20 uV).
       The extracted core gives 0.38 fF to the hold gate and 0.07 fF to each node (make check of commit
       adf6dcb). The model takes each frame's settling area from a deck of the buffer alone over every
       pair of levels 0.05 V apart and times CH's hold step from the step deck; the spread was 10.3, 12.8
       and 12.8 uV at tt, ss_cold and ff_hot (convert bench, commit 1a2c014).
   * - X5
     - With PD high, CLK stopped and the logic's requests left high, the phase generator's header rail
       decays, request-powered gates turn on and latch devices fight the power-down clear: 97 uA after
       2 ms at tt and 116 uA after 50 us at ff_hot.
     - serious
     - The inverter that drives phi1b takes its pull-up from DVDD instead of the header's rail. PD holds
       phi1 low whatever CLK does, so phi1b stays at DVDD through the power-down, every request-sourced
       PMOS stays off and nothing works against the latches' clear. No device was added, and the
       non-overlap moved by at most 0.07 ns.
     - pd_stopped bench and project row pd_stopped (at most 200 nA from AVDD, DVDD and the seven request
       pins over the last millisecond of 5.2 ms with CLK stopped and every request high, at every corner);
       its post script fails a run whose current has not settled or whose clock, PD or requests are not
       as stated. On commit 13c021c it read 17.8, 3.9 and 85.7 nA at tt, ss_cold and ff_hot, and 516 and
       640 uA at tt and ff_hot with the old inverter (design notes, Power-down with the clock stopped).
   * - X6
     - The wake deck stops before the output has settled. Run 4.6 us longer at ss_cold it reads 5.35 us,
       not 2.75 us, because the presets leave CH 140 uV from the mid-scale value.
     - serious
     - The presets end on three four-clock cycles in the mid-scale conversion's own order (C2 alone to
       VREFN, C1 to VREFN and shared, C1 to VREFP and shared, held with the share switch closed), after six
       two-clock cycles that bring CH near mid-scale. Where a node lands when its switch opens depends on
       which switch opens beside it, so the old presets, which charged both capacitors at once, held
       158 uV low at tt. The wake deck runs four frames past the presets (16.2 us) with xtrtol 7.
     - wake bench: its post fails a run whose last three held values lie more than 20 uV apart or that
       ends less than four frames after the presets, with known-answer tests of settled, still moving and
       drifting traces. On commit 9ae3a18 the presets ended 6.6, 7.4 and 31.0 uV from the final value and
       wake-up read 2.43, 2.43 and 2.10 us at tt, ss_cold and ff_hot (design notes, Presets that ended off
       the mid-scale conversion); the stretch row now reads met on a settled deck.
   * - X7
     - make check took 44.6 minutes and 212 CPU minutes against the 30-minute aim.
     - serious
     - The convert bench runs the model's block decks beside its transient. xtrtol is 7 on the wake deck
       and 2 on the convert deck, the largest that kept a slice's held outputs within 10 uV at every
       corner (Runs outside CI, Logic time tolerance of the convert deck). The planted CH fault stops after
       the nodes deck, about 5 s a point. The ratio deck's second pass starts 200 ns earlier, which saves
       7% of a sample. The model's step deck, 12 to 21 minutes a point, is not cheaper yet.
     - make check's time (Runs outside CI, Run times of make check); review-W2 in signoff/pending, because
       make check still takes more than about 120 CPU minutes (163 in the clean run of commit 8e11df5).
   * - X8
     - The flow report multiplies watts by 1e9 and calls it nA: the logic leaks 218 nW, 182 nA at 1.2 V.
     - moderate
     - The flow report divides the leakage power by the supply of its Liberty corner, 1.2 V at typical.
       A second figure comes from an ngspice operating point of the routed cell netlist, written by
       OpenROAD's write_cdl, at ff, 1.32 V and 70 C with CLK stopped, PD high and RST_N low, because the
       kit's fast Liberty is characterised at -40 C only.
     - flow bench, rows logic_leakage (flow.leakage_na) and the printed leakage_ff_hot_na; known-answer
       tests of both readers (218 nW at 1.2 V is 181.67 nA). make flow of commit 4b1df25 gave 163.9 nA at
       typical and 4.90 uA at ff and 70 C; the logic-leakage row of signoff/pending keeps both, because the
       logic is not gated in power-down.
   * - X9
     - The switches are NMOS with dummies, where the specification names transmission gates, and the
       datasheet did not say so.
     - moderate
     - The datasheet records the choice and its reason. The share gate now has its PMOS half, kept off
       as the C(V)-cancelling junction.
     - datasheet, Blocks.
   * - X10
     - The datasheet said VOUT never runs past CH after a PD release; the wake-up row named no start.
     - moderate
     - The buffer row says VOUT first rises past a lower CH; wake-up rows name their start.
     - datasheet and README.
