Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Every figure is from a schematic
run. Where an entry names no bench deck, its figures came from a block deck used while sizing that block,
which is not kept in the project.

Share switch split in two
-------------------------

The first core built the share switch as two transmission gates in series, so that both capacitor nodes saw
the same device side. A core-only run of the ratio sequence, with the gates driven straight from the sources,
read 0.295% at tt with mismatch off. The node between the halves kept the voltage of the previous share, and
about 50 fF of junction and wire joined whichever capacitor was holding. That is a role-independent change of
the charge fraction, which the selector can't shape and which weights the most significant bit about 3 LSB
wrong. The share switch is now one device straight between the nodes, with equal source and drain areas and
a half-size dummy on each side. The same run then reads 0.000%.

Operating point of the latches
------------------------------

The ratio deck failed its operating point in 20 of 30 mismatch samples, and buffer_settle in every run, with
'timestep too small' in the transient operating point. Each level shifter is a latch with two stable states,
and the solver found neither. Every deck now ramps AVDD and DVDD from 0 V over 100 ns, so the operating point
is the trivial one with all supplies off and the latches take their power-up state as they would on silicon.

Buffer gain and bandwidth
-------------------------

The first buffer reached only 3.7 MHz of GBW at tt with its input pair in strong inversion and a 2.9 pF
Miller capacitor, and its first stage gave 38 to 49 dB because the mirror's output conductance dominated at
L of 2 to 6 um. The pair was widened and the Miller capacitor cut to 2.05 pF, and the mirror was made 8 um
long but kept narrow (W/L of 4) so that its pole stays well above the GBW. A wide 6 um mirror had pulled the
phase margin down to 56 degrees. The nulling resistor was raised to 8.5 kohm.

Start-up detector current
-------------------------

The first start-up circuit of the bias sensed the reference through an always-on long-channel pull-up, which
drew about 1 uA. The sense node is now preset through a small MIM capacitor from AVDD and by a PMOS in
power-down, so no current flows once the reference runs.

Level shifter at ss_cold
------------------------

With 1.08 V of gate drive at ss and -10 C the thick-oxide input pair carries only about 34 uA/um, and the
first latch would not flip at ss_cold (it took 23 ns at tt). The input pair was widened to 8 um and the
cross-coupled pull-ups were made 1 um long.

Level shifter power-up state
----------------------------

The gate capacitance of the cross-coupled PMOS coupled the more heavily loaded node up with AVDD, so some
shifters powered up with their switch closed. A 6 fF MIM capacitor from one node to AVDD and another from the
other node to VSS, with a wider pull-up on the second node, now set out low at power-up. With the input side
unpowered nothing held the low node of the power-down shifter, and its output inverter drew 3.7 to 37 uA from
AVDD. Long-channel keepers now hold both nodes.

Non-overlap near its upper bound
--------------------------------

The gap delays are an rppd resistor into a MIM capacitor, because these spread less over the corners than gate
delay. With a 38 um resistor the gap reached 3.86 ns at ss_cold against the 4 ns bound, and it was cut to
33 um.

Wake bench held full scale after the release
--------------------------------------------

The first wake run with the clock stopped read 5.56 us. The word source of the testbench changed its word
only at a capture, so the first word taken after the release was still 4095, and the output went to 0.62 V
before mid-scale. The word source now switches to mid-scale as soon as PD rises.

Convert run one hold edge short
-------------------------------

The first whole convert run at tt ended at 25.2 us, 40 ns before the hold edge after which the sixteenth
fit word is read, so the post script found 16 held words where it needs 17 and gave no figure. The
selector's extra frame of latency had been counted from an estimated frame start. The deck now runs to
25.5 us.

Held-output error at tt
-----------------------

Over the 15 words of the first whole convert run, the fit left 5.7 LSB at tt, 4.9 LSB at ss_cold and 1.5 LSB
at ff_hot, each worst at code 4094 after code 1, while code 4095 after mid-scale was within 0.6 LSB. The two
codes differ only in their least significant bit, so the error is not a weight error of the capacitor pair.

A short convert run at tt with the switch gates and the C1, C2 and CH nodes saved (words 2048, 1, 4094, 4095)
showed the conversion of 4094 itself to be clean: one charge to VREFN, eleven charges of C1 to VREFP, and
both nodes at 0.698691 V before the hold. The error came in the hold. CH started at 0.354685 V, and the buffer
slewed and overshot while the hold switches were closed, so VOUT was still 23 mV above CH when they opened
78 ns later. After they opened, CH drifted from 0.579774 to 0.578322 V while the buffer settled, because the
gate capacitance of the 160 um input pair is bootstrapped only once the output has caught up. The part of
that charge left on CH depends on the size and direction of the step, which the fit can't take out.

The hold now lasts clocks 13 to 15, so the buffer settles while CH is still tied to C1 and C2 and the
kickback charge is returned before CH is isolated. Asserting the requests for three clocks is not enough
by itself. The phase generator closed the hold gate from the request in phi1 and from the captured request
while CLK was low, so it opened the gate for one non-overlap gap at every CLK rising edge inside the hold.
The trial recorded under W1 in the design review saw CH step by about 9 mV each time. The clock-low term now
also passes while the next request is asserted, and the phase bench checks the gate drive across those
edges (row hold_closed: 100% of AVDD at tt, against 0% with the old phase generator, both from
`signoff sim` of the phase bench).

`signoff sim` of the convert bench, with its nine words and eight judged, then gave 0.037 LSB at tt,
0.047 LSB at ss_cold and 0.037 LSB at ff_hot. Offset and gain error moved little (-11.1 mV and +0.49% at
tt), because they come from the hold pedestal on CH, which the CH-side dummies are meant to remove.

Hold time of the requests
-------------------------

hulda_phase stops passing requests when phi1 falls, 0.46 ns after the CLK falling edge at tt and 0.68 ns at
ss_cold. The logic in d_cosim changes its outputs at the edge itself, and a 1 ns bridge edge with a buf_1
cell reaches the 50% point about 0.55 ns later, inside that window at ss_cold. The requests now leave the
logic through sg13g2_dlygate4sd3_1 cells (about 0.4 ns at tt), and the routed logic will need the same hold
margin at these outputs.

Run time of the whole circuit
-----------------------------

The whole circuit takes 3 to 4 minutes of CPU for every microsecond simulated, so the convert deck runs for
about 100 minutes at each corner, against the 10 minutes that the plan expected. A 1.5 us slice at tt with gear
integration and reltol = 1e-4 took 182 s with 13,223 accepted time points, almost all of them in the few
nanoseconds after each CLK edge, where the phase generator, the shifters and the logic's output cells switch
in turn. Device evaluation takes 90% of the time. These settings were tried on the same slice or on 6 us of
the convert deck, which ends on three frame hold edges:

.. list-table::
   :header-rows: 1

   * - Setting
     - Result
   * - gear, reltol 1e-4 (kept)
     - 182 s for 1.5 us, 1,107 s for 6 us
   * - gear, reltol 1e-4, abstol 1e-10
     - 175 s for 1.5 us, no gain
   * - gear, reltol 1e-4, chgtol 1e-13 or 1e-12
     - stopped with 'timestep too small' before 1 us
   * - gear, reltol 3e-4
     - 139 s for 2 us against 228 s, not run further
   * - gear, reltol 1e-3
     - stopped with 'timestep too small' at 1.9 us, also with hysteresis on the logic's inputs
   * - trap, reltol 1e-3
     - stopped with 'timestep too small' at 4.7 us
   * - trap, reltol 3e-4
     - 694 s for 6 us, held outputs within 3 uV of the kept setting
   * - trap, reltol 1e-4, trtol 10 or 30
     - 138 to 144 s for 2 us, little gain
   * - MIM units as plain capacitors, or rppd as plain resistors
     - same number of time points

The kept setting ran every whole-circuit deck to its end at all three corners in one make check on a clean
clone, which took about 100 minutes, so CI missed its 30-minute aim by far. The convert deck now converts
nine words instead of eighteen and runs to 14.9 us, which took 21.8 to 23.3 minutes a corner in `signoff sim`.
Whole runs of that deck with other integration settings are compared in Runs outside CI. The run limit of
the convert and wake benches is still 118 minutes.

Requests launched at the clock edge
-----------------------------------

The phase bench now launches every request at the start of the CLK falling edge through one sg13g2_buf_1, as
the logic does in the whole-circuit decks. With the earlier phase generator and the 13-transistor level
shifter, `signoff sim signoff/hulda.toml phase --corner ss_cold` saw the C2P switch open only 0.70 ns before
share closed, the hold gate fall to 0 V inside the three-clock hold, and three switch edges go missing, so the
bench printed no figures. The buffered request crosses half of DVDD 0.30 ns after CLK does at ss_cold, while
that phase generator stopped passing requests 0.68 ns after the edge (see Hold time of the requests), so each
new request went through the phi1 gating and into the share and hold latches. Each request now enters
hulda_phase through an rppd resistor of 32 um into a 12 um MIM capacitor. In a block deck of the phase bench
the delayed request reached 30% of DVDD 1.26 ns after phi1b had risen at ss_cold and 0.92 ns after it at
ff_hot, and no gated output rose above 12 mV at the edge. The whole-circuit decks now pass the requests
through one plain buffer each, like the bench.

Level-shifter outputs taken from na
-----------------------------------

A level shifter of 11 transistors took out from na and outb from nb, one stage each, with the source of the na
pull-down returned to pd so that power-down still forced the switch open. In a block deck with 0.43 pF on each
output, its switch closed 0.95 ns after the input and opened 4.64 ns after it at ss_cold, against 2.61 ns and
1.96 ns with both outputs on nb. na rises only through the narrow, long pull-up, so the opening came late and
the closing early, and every non-overlap gap would have lost about 4.3 ns. Both outputs now follow nb, out
through two stages and outb through one.

Level-shifter crowbar current
-----------------------------

With outb driven from nb by a stage as large as the one on out, the phase bench drew 65.6 uA from AVDD at tt
and 77.5 uA at ff_hot, against 56.5 uA and 63.6 uA with the earlier shifter (`signoff sim signoff/hulda.toml
phase` at each corner). nb rises slowly through its long pull-up, and the large stage conducted through most
of that edge. The outb stage is now half the size, and the same runs read 56.4 uA at tt and 63.8 uA at ff_hot.

Non-overlap of the leaner phase generator
-----------------------------------------

The first cut of the 65-transistor phase generator had equal gap delays (rppd of 20 um into an 8 um MIM
capacitor) and a minimum inverter driving the phi2 delay. A block deck of the phase bench gave 2.23 ns from a
phi1 switch opening to share closing and 3.90 ns from share opening to the next phi1 switch closing at
ss_cold, against 1.79 ns and 2.18 ns at ff_hot. The small inverter added its own resistance to the delay, and
it spreads with the corner, and two more gates lie between phi2 and a phi1 switch than the other way. The phi2
delay is now driven as strongly as the phi1 delay, and the two resistors are 30 um and 20 um. `signoff sim
signoff/hulda.toml phase` then gave 1.91 to 2.11 ns at ff_hot, 2.37 to 2.50 ns at tt and 2.99 to 3.54 ns at
ss_cold.

Power-down current of the phase bench
-------------------------------------

pd_idvdd_na of the phase bench rose from 0.06 nA to 0.62 nA at ss_cold and from 0.19 nA to 0.65 nA at tt
(`signoff sim signoff/hulda.toml phase`), and fell from 3.26 nA to 1.46 nA at ff_hot. The bench keeps toggling
the requests through power-down, and the wells of the pmos devices that pass the requests sit on DVDD, so each
request edge moves charge through their junction capacitance into DVDD. The one-microsecond window does not
hold whole frames, so the average is not zero. With the logic's supply removed at the power-down request in a
copy of the bench, the same figure read -0.005 nA at ss_cold. The wells stay on DVDD, because on vdd_sw a
request left high in power-down would forward-bias them into the dead rail.
