hulda-dac datasheet
===================

hulda-dac is a 12-bit serial two-capacitor DAC for audio in hearing-aid and earbud SoCs on IHP SG13G2. It
converts one word in 16 cycles of a 12.288 MHz clock, so it delivers 768 kS/s, and it holds each result on a
capacitor that a unity-gain buffer copies to the output.

Operation
---------

C1 and C2 are reset to VREFN. In each of twelve bit cycles, least significant bit first, one capacitor is
charged to VREFP or VREFN in phi1 and shares its charge with the other in phi2. After the twelfth share the
hold switches join both capacitors to CH for three clocks, and the buffer drives VOUT from CH.

.. list-table::
   :header-rows: 1

   * - Clock
     - phi1 (CLK high)
     - phi2 (CLK low)
   * - 0
     - reset C1 and C2 to VREFN
     - idle
   * - 1 to 12
     - charge the selected capacitor to the reference of bit k-1
     - share C1 and C2
   * - 13 to 15
     - hold, with share closed
     - hold, with share closed

Because CH keeps part of the previous sample, the held value is y(n) = (1 - a) v(n) + a y(n-1) with
a = CH / (C1 + C2 + CH), about 1/3. This is a linear first-order low-pass with 0.1 dB of droop at 20 kHz.

The buffer settles while CH is still tied to C1 and C2, so the gate charge that its input pair takes from
the hold node while it slews is returned before CH is isolated. The hold opens at the CLK rising edge that
starts clock 0, one non-overlap gap before the reset closes.

The logic changes its requests at the CLK falling edge. The phase generator passes charge and reset requests
during phi1 and captures share and hold requests during phi1 for use in phi2, so a request never changes while
a switch that it steers is closed. Inside the hold the hold gate stays closed across each CLK edge, because it
is also driven while both the captured request and the next request are asserted. Every request enters
the phase generator through an rppd and MIM delay, so a request launched at the CLK falling edge is still
seen as the old one until phi1 has fallen, and no hold margin is needed outside the macro.

Mismatch shaping
----------------

The sign selector in the logic chooses, for every bit cycle, whether C1 or C2 is charged. The error that the
C1/C2 ratio error adds to a conversion is proportional to the sum over the bits of t b(k) 2^(k-13), where
b(k) is the bit minus the ideal node voltage before the share and t is +1 when C1 is charged. A second-order
loop filter with a small pseudo-random dither steers this sum toward a shaped target, so the ratio error leaves
the audio band with a noise transfer function (1 - z^-1)^2 / (1 - 1.28125 z^-1 + 0.5 z^-2). Its peak gain is
below 1.5, and the loop states saturate at the bound that this gain implies. The four most significant cycles
pick the closest of their 16 candidates, and the eight lower cycles follow the sign of the remaining
difference. From reset or wake-up until the first word that is not exactly mid-scale, the choice is fixed and
the loop is frozen, so a settling mid-scale output does not toggle.

The selector works a word out in the frame after the one in which it was loaded, so a word reaches VOUT at
the hold edge of the second frame after its capture.

Power-down and wake-up
----------------------

PD reaches the analog blocks through its own level shifter, without the clock. It opens every switch, clamps
the bias reference, turns the buffer off and cuts the phase generator and the shifters' input stages from
DVDD through a thick-oxide header. CH keeps the last value while the switches are open. The level shifters
power up with their switches open and power-down asserted while DVDD is absent. The inverter that gates the
requests during phi1 takes its supply from DVDD rather than the header's rail, so the gating stays shut
for as long as CLK is stopped in power-down, whatever the logic's requests are.

PD sets both synchroniser flip-flops of the logic at once, so a power-down during which CLK stops is never
missed. The clocked logic takes the synchronised request through a third flip-flop. After the release the
logic keeps every switch open for 13 clocks while the bias and the buffer start, because the buffer's input
pair moves the isolated CH until then, and then runs 24 clocks of presets. Six cycles of two clocks charge
C1 to VREFP and C2 to VREFN at once and share them with CH, which brings CH within about 0.15 mV of
mid-scale. Three cycles of four clocks then end as a mid-scale conversion does: C2 alone to VREFN, C1 to
VREFN and shared, C1 to VREFP and shared, then held with the share switch still closed. Where a node lands
when its switch opens depends on which switch opens beside it, so this order, the conversion's own, leaves
CH where a mid-scale conversion holds it (within 7 uV at tt and ss_cold and 31 uV at ff_hot in the wake bench). The
first conversion follows 37 clocks after the release. A reset release runs three two-clock cycles and the
same three tail cycles at once, without the wait, so at power-up PD should be held until both supplies are
up and released afterwards.

The sign selector's dither is a 16-bit Galois LFSR shifting right with the mask 0xB400, seeded with 0xACE1 at reset. The
loop states are cleared at reset and kept through a power-down.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - AVDD
     - supply
     - 3.3 V ±10%
     - switches, level-shifter outputs, buffer, bias
   * - DVDD
     - supply
     - 1.2 V ±10%
     - logic, phase generator, level-shifter inputs
   * - VSS
     - ground
     - 0 V
     - one ground for both domains
   * - VREFP, VREFN
     - input
     - 0.7 V, 0.3 V
     - references
   * - CLK
     - input
     - DVDD
     - 12.288 MHz, 50% duty
   * - RST_N
     - input
     - DVDD
     - asynchronous reset of the logic, released synchronously
   * - PD
     - input
     - DVDD
     - power-down request, asynchronous
   * - DIN[11:0]
     - input
     - DVDD
     - offset binary, taken at the CLK rising edge while LOAD is high
   * - LOAD
     - output
     - DVDD
     - high from the falling edge in clock 15 to the falling edge in clock 0
   * - VOUT
     - output
     - 0.3 to 0.7 V
     - held output, for 10 pF in parallel with 20 kohm

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Supply
     - Content
   * - hulda_core
     - AVDD
     - C1, C2 and CH of eight 2 pF cap_cmim units each. Charge, share, reset and hold switches are
       thick-oxide 32 um NMOS devices, one reset and one hold switch on each node. Half-size NMOS dummies
       sit only where a switch opens at a signal-dependent voltage: on both sides of the share switch and
       of each hold switch. The PMOS half of the share gate, 21 fingers of 68 um, is kept off with its
       gate and well on AVDD, and its p+ junctions cancel the slope of the nodes' capacitance. One phi1 at
       ss, 2.97 V, 70 C with cap wcs leaves a charge residue below 2e-6 against e^-11 (Runs outside CI). The
       core is drawn (see Layout).
   * - hulda_ls
     - DVDD, AVDD
     - latching level shifter with both output polarities, eight in all, 13 transistors each. It draws no
       static current, keeps its state with its input side unpowered and powers up with its switch open and
       power-down asserted.
   * - hulda_phase
     - DVDD
     - non-overlapping phases with rppd and MIM gap delays, request gating with an RC hold on every request
       input, clock gate, and an 80 um thick-oxide PMOS header on the switched supply.
   * - hulda_bias
     - AVDD
     - beta multiplier with a 36 kohm rppd resistor, 5 uA out, a start-up injector that a mirrored copy of the
       reference turns off and that power-down holds off, and a power-down clamp.
   * - hulda_det
     - AVDD
     - DVDD-presence detector, a diode-starved pull-up against an NMOS gated by DVDD, which forces the
       power-down shifter when DVDD falls below about 0.7 to 0.87 V (block deck used while sizing). It draws
       15 nA at tt and 39 nA at ff_hot (DVDD-removal run, Runs outside CI).
   * - hulda_buf
     - AVDD
     - PMOS-input two-stage Miller amplifier in unity gain. The 640u/1u input pair has its well on AVDD, the
       mirror is 32u/16u, the tail 20 uA and the class-A output source 140 uA, with a 3.75 pF Miller
       capacitor and an 11.7 kohm nulling resistor. For about 0.8 us after a PD release the driver gate is
       tied to a diode replica of the driver fed by a quarter of the output source, so VOUT rises under the
       first stage's control. While the gate is tied, VOUT rests at a level that the replica and the load
       set, so from a lower CH, near VREFN or after a power-up with PD held, VOUT first rises past CH and
       then returns to it.
   * - hulda_ctrl
     - DVDD
     - SystemVerilog sequencer, word register, sign selector and power-down sequencing, with gated clocks
       for the registers that load only at some counts of a frame.

The switches are NMOS rather than the transmission gates that the specification names. At 0.3 to 0.7 V
a PMOS half has less than 0.7 V of source-gate voltage and conducts almost nothing, and a PMOS half with a
terminal on a reference forward-biases its n-well from VREFP while AVDD ramps (up to 99.9 uA in the
AVDD-first run of the first cut). The share gate's PMOS half is kept, always off, because it touches no
reference and its junctions are needed for the C(V) cancellation.

Layout
------

.. image:: core_layout.png

The core is drawn by layout/hulda_core.py with the kit's PCells (make layout). C1 and C2 take the four
inner columns of a six by six array of 36.5 um cap_cmim units in the order C1, C2, C2, C1, inside a ring of
dummy units whose plates are grounded. A grounded TopMetal1 shield runs in every column gap of the active
rows, so each active unit sees the same surroundings and the C1 and C2 plates never face each other. CH
takes two columns beside the array. The bottom plates sit on a grounded Metal5 sheet. C1 leaves the array
downward and C2 upward on TopMetal2 over the dummy row, and each node has its own switch bank, the C2 bank
the mirror image of the C1 bank about the array's middle. The share switch sits between the banks at the
middle of the left side, with the share gate's PMOS half beside it on the middle line, drawn so that a
half turn maps it onto itself with the nodes exchanged. Grounded Metal1 runs over the PMOS gates, which
would otherwise couple the nodes by 75 fF through its stripes. Each hold switch and its dummy on CH sit
under CH with grounded Metal1 over their gates, and only CH leaves them toward the array, so no other net
runs beside CH.

signoff/core.toml checks the drawing with the kit's KLayout deck (antennas and density not run), Magic and
netgen for LVS, and a capacitance extraction, and every bench of signoff/hulda.toml simulates the extracted
core. The extraction gives the diffusion of a net that no finger claims, the PMOS's p+ stripes included, to
one NMOS finger of that net as extra n+ junction, about 155 um2 on each node, and fingers whose diffusion
went to a neighbour carry as=0, for which the kit's MOS wrapper computes default junctions. The nodes bench
and the model therefore also simulate a copy of the netlist with both mended, and the rows on the netlist as
extracted stand in signoff/pending as a fault of the tool. The area is 147,320 um2 (413.2 by 356.5 um). The extracted C1 to C2 coupling is 2.0 fF, and CH's
largest coupling to another net is 0.38 fF, to the hold gate (`signoff sim signoff/core.toml coupling`).

Characteristics
---------------

The core is drawn and every bench simulates its extracted netlist (capacitance only). The other blocks are
schematic, with junction areas and estimated wire loads. The model takes its parameters from its own block
decks at the same corner and temperature, with the nodes' C(V) read on the mended copy of the extracted
netlist (see Layout), and the logic's figures come from its routed layout. The figures come from one
`.ci/run` (make check) on a clean clone of commit 9aa7193, where signoff/core.toml ended SIGNOFF PASS and
signoff/hulda.toml SIGNOFF OPEN on the rows of signoff/pending alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - View
     - Status
   * - in-band SNDR, 0.71-span sine, 0.3% ratio error beyond the systematic one
     - at least 78 dB
     - 79.26 to 80.85 dB (tt 79.62 / 80.44, ss_cold 79.26 / 79.86, ff_hot 80.50 / 80.85 at 70 / -10 C)
     - model
     - met
   * - in-band SNDR, stretch target
     - at least 81 dB
     - missed by 0.15 to 1.74 dB; without the noise estimates 80.86 to 83.16 dB, so kT/C (4.49 to 5.64 uV) and the buffer's noise (3.1 to 3.3 uV) set most of it, and at ss_cold and 70 C the residual steps as well
     - model
     - missed
   * - in-band kT/C noise, estimate
     - at most 7 uV
     - 4.49 to 5.64 uV
     - model
     - met
   * - NTF peak gain
     - at most 1.5
     - 1.462
     - model
     - met
   * - harmonic suppression by the shaping loop
     - at least 20 dB
     - 22.36 to 34.75 dB
     - model
     - met
   * - model against transistors, held outputs of the eight judged words
     - at most 150 uV rms
     - 16.6 uV at tt, 16.6 uV at ss_cold, 18.7 uV at ff_hot
     - model, extracted
     - met
   * - model against transistors, frame averages of VOUT (project rows)
     - 150 uV rms, 20 uV spread
     - 22.0 / 21.8 / 22.0 uV rms, spread 10.4 / 13.6 / 17.9 uV (tt / ss_cold / ff_hot)
     - model, extracted
     - met
   * - slope of each node's capacitance, 0.3 to 0.7 V (project rows)
     - within 5 fF/V
     - -3.21 to +3.17 fF/V on the mended copy, -30.2 to -36.1 fF/V on the netlist as extracted
     - extracted
     - mended met, as extracted pending (tool)
   * - largest extracted coupling of CH to another net (project row)
     - at most 0.5 fF
     - 0.38 fF, to the hold gate
     - extracted
     - met
   * - held-output error after the fit, eight judged words
     - at most 1 LSB
     - 0.084 LSB at tt, 0.072 LSB at ss_cold, 0.125 LSB at ff_hot
     - extracted
     - met
   * - offset at mid-scale, untrimmed
     - reported
     - -6.02 mV at tt, -4.26 mV at ss_cold, -8.15 mV at ff_hot
     - extracted
     - reported
   * - gain error, untrimmed
     - reported
     - +0.275% at tt, +0.223% at ss_cold, +0.318% at ff_hot
     - extracted
     - reported
   * - active power at tt, 768 kS/s, with the routed logic
     - at most 800 uW
     - 747.6 uW (669.5 uW analog and phase generator, 78.1 uW logic)
     - extracted, routed
     - met
   * - wake-up to 100 uV of the final held output
     - at most 10 us
     - 2.43 us at tt, 2.43 us at ss_cold, 2.10 us at ff_hot, from code 4095 before a 2 us power-down
     - extracted
     - met
   * - output peak after the PD release (project row)
     - at most VREFP + 50 mV
     - 0.693 V at tt, 0.691 V at ss_cold, 0.695 V at ff_hot
     - extracted
     - met
   * - power-down current, both supplies
     - at most 200 nA
     - 38.8 nA at tt, 26.1 nA at ss_cold, 83.5 nA at ff_hot
     - extracted
     - met
   * - power-down current for 5.2 ms with CLK stopped and every request high, both supplies and the request pins (project row)
     - at most 200 nA
     - 17.8 nA at tt, 3.9 nA at ss_cold, 85.7 nA at ff_hot
     - extracted
     - met
   * - buffer phase margin, -10 and 70 C
     - at least 60 degrees
     - 96.3 degrees at worst (ff_hot, -10 C)
     - schematic
     - met
   * - buffer settling to 50 uV
     - at most 0.6 us
     - 0.351 us at worst (ss_cold, 70 C)
     - schematic
     - met
   * - buffer driver current at 0.7 V (project row)
     - at least 70 uA
     - 79.8 uA at worst (ss_cold, -10 C)
     - schematic
     - met
   * - buffer noise in band on CH, estimate from .noise (project row)
     - at most 4 uV
     - 3.29 uV at worst (ss_cold, 70 C)
     - schematic
     - met
   * - buffer harmonics of the test sine, static transfer (project row)
     - at most 1.5 uV
     - 0.128 uV at worst (ff_hot, 70 C)
     - schematic
     - met
   * - buffer input offset, 30 mismatch samples at tt (project row)
     - reported
     - -1.42 mV to +1.10 mV at 3 sigma
     - schematic
     - reported
   * - bias current after a ramp and after PD
     - at least 1 uA
     - 3.98 uA at worst (ss_cold, -10 C)
     - schematic
     - met
   * - bias start-up, overshoot, power-down current (project rows)
     - 1 us, 5%, 25 nA
     - 0.126 us, 0.063%, 0.062 nA at worst
     - schematic
     - met
   * - C1/C2 ratio error, 30 mismatch samples at tt
     - within 0.3% at 3 sigma
     - -0.023% to +0.052% at 3 sigma
     - extracted
     - met
   * - systematic ratio error of the drawn core, mismatch off (signoff/core.toml)
     - within 0.05%
     - +0.010% to +0.011% over the corners
     - extracted
     - met
   * - non-overlap at the switch gates
     - 1.5 to 4 ns
     - 2.01 to 3.66 ns
     - schematic
     - met
   * - hold gate drive across the clock edges inside the hold
     - at least 90% of AVDD
     - 100% at every corner
     - schematic
     - met
   * - RTL testbench failures against the model's vectors, unknown outputs after reset
     - 0, 0
     - 0, 0
     - RTL
     - met
   * - logic routing violations, setup and hold slack at slow and fast with a 5% derate
     - 0, not negative
     - 0, 9.601 ns, 0.105 ns
     - routed
     - met
   * - logic power at 12.288 MHz, logic leakage at typical, routed cells (project rows)
     - 80 uW, reported, 800
     - 78.1 uW, 167.2 nA (4.97 uA at ff, 1.32 V and 70 C), 1107 cells
     - routed
     - cells over, pending

The power-down current is the mean over the last 1 us of a 2 us power-down, where the AVDD current is still
falling. The wake-up figure judges the output between hold edges, because VOUT moves for a short time at
every hold edge while CH joins C1 and C2. The wake bench runs four frames past the presets and needs its last
three held values within 20 uV of each other. The stopped-clock power-down holds CLK still for 5.2 ms with
every request high and is judged over its last millisecond.

The logic's leakage is read from the typical power report over 1.2 V, and at ff, 1.32 V and 70 C from an
operating point of its routed cell netlist, because the kit's fast Liberty is characterised at -40 C only.
The specification counts the logic's leakage apart from the 200 nA that the analog blocks and switches may
draw in power-down, and the logic is not yet gated behind a header with only its power-down synchroniser
always on.

The model agrees with the transistors within 16.6 to 18.7 uV on held outputs, where it agreed within 6.2 to
9.9 uV before the presets were reordered. It starts CH at 0 V, but the transistors' CH sits near 0.25 V when
the first preset hold closes, and six preset holds after a reset leave a trace of that start in the first
judged word (design notes, Model start after a reset).

SNDR meets 78 dB at every point but misses the 81 dB stretch target by 0.15 to 1.74 dB. Without the noise
estimates the model gives 80.86 to 83.16 dB, so the in-band kT/C noise (4.49 to 5.64 uV) and the buffer's
noise (3.1 to 3.3 uV) set most of the gap. signoff/pending lists what is not met or not built.

Model
-----

The Python model in model/ converts word sequences through the core's charge balance, with the C1/C2 ratio
error, the charge step of each switch at both references, the charge residue, the nodes' C(V), the C1 to C2
coupling, the share and hold switches' closing shifts, the hold memory, the hold step, CH's move through
its extracted couplings while the next word converts, and the buffer's static transfer and settling. The
buffer's settling area over each frame comes from a deck of the buffer alone whose frames step its input
between every pair of levels 0.05 V apart, at most 0.3 V, because a large step slews; the time at which CH
makes the hold's step, which follows both levels, comes from the step deck. Every step table holds five levels or more from 0.3 to 0.7 V and is fitted by least squares with
a quadratic, and the model prints what each fit leaves. It gives the held value at the end of each frame and
the frame average of VOUT, which is what the audio band sees. Its sign selector is a bit-exact copy of the
logic, and the logic's testbench compares every frame with vectors that model/vectors.py writes. kT/C noise
and the buffer's noise are estimates from .noise, added as powers to the in-band error.
measure/model_params.py runs the block decks in benches/model/ on the extracted core with the real shifters,
phase generator and buffer. The nodes' C(V) is read on a copy of the extracted netlist in which the
extractor's lumped and zero-area junctions are mended (see Layout). The convert bench runs the block decks
beside its transient and then the model on its own words, with the capacitances of the netlist as
extracted, to print the agreement of held values and of frame averages.

.. image:: spectrum_tt.png

Output spectrum of the model at tt and 70 C with the test sine, with the selector running and with C1
charged in every cycle, from make check of commit 9aa7193 (model on the extracted core's block decks).

.. image:: sndr_corners.png

Model SNDR at each corner and temperature end, from the same make check.

.. image:: ratio_samples.png

C1/C2 ratio error of the 30 mismatch samples at tt, extracted core, from the same make check: -0.023% to
+0.052% at 3 sigma.

Logic
-----

hulda_ctrl is synthesised, placed and routed by the stock ORFS flow for ihp-sg13g2 (`make flow`, flow/),
with slow and fast corners and a 5% derate. The registers that load only at some counts of a frame run on
gated clocks, which brought the logic's power from 229.6 uW to 78.1 uW. The RTL writes each gate as a latch
and an AND for simulation, and the flow maps it to the kit's clock-gate cell (sg13g2_lgcp_1). The routed
logic has 1107 cells against the plan's 800 (signoff/pending). The activity comes from 128 frames of a sine on the routed netlist, which the flow checks against
the RTL.

Waveforms
---------

.. image:: convert_tt.png

VOUT of the convert bench at tt over its nine words, from make check of commit 9aa7193 (extracted core,
other blocks schematic). The first microseconds are the power-up and the preset.

.. image:: buffer_loop.png

Loop gain and phase of the buffer at tt and 70 C with its input at 0.5 V, from the buffer_ac bench of
make check of commit 9aa7193 (schematic buffer, extracted core as its load).

.. image:: wake_tt.png

VOUT of the wake bench at tt, from make check of commit 9aa7193 (extracted core, other blocks schematic): code
4095, 2 us of power-down with the output released, then the wait, the preset and mid-scale conversions.
