# hulda-dac

hulda-dac is a 12-bit serial two-capacitor audio DAC hard macro for hearing-aid and earbud SoCs on IHP SG13G2.
It converts one offset-binary word in 16 cycles of a 12.288 MHz clock, so the output rate is 768 kS/s, and it
targets 78 dB in-band SNDR over 20 kHz and a wake-up from power-down within 10 us.

Two equal 16 pF MIM capacitors take turns in each bit cycle. One is charged to VREFP or VREFN and then shares
its charge with the other. A sign selector in the logic decides which capacitor is charged, so the ratio error
of the pair leaves the audio band as second-order shaped noise instead of harmonics (Steensgaard, Moon and
Temes, "Mismatch-Shaping Serial Digital-to-Analog Converter", section 3.2). After the twelfth share both
capacitors are joined to a 16 pF hold capacitor for three clocks, and a unity-gain buffer drives the output.

```
 DIN[11:0] PD RST_N CLK
     |      |    |    |
  +--v------v----v----v--+  c1p c1n c2p c2n   +-------------+  7  +-------------+   +------------+
  | hulda_ctrl (logic)   |-- rst share hold ->| hulda_phase |---->| hulda_ls x8 |-->| hulda_core |
  | sequencer, selector  |                    | phases, PD  |     | DVDD->AVDD  |   | C1 C2 CH   |
  +----------------------+        CLK ------->| header      |     +------+------+   +-----+------+
                                                 PD ---------------------+ pd_av         | ch
                          +-----------+  DVDD lost                       |               |
                          | hulda_det |----------------------------------+               |
                          +-----------+                                  |               |
                                             +------------+  ibias  +----v---------+     |
                                             | hulda_bias |-------->| hulda_buf    |<----+
                                             +------------+         | 2-stage      |---> VOUT
                                                                    +--------------+  10 pF || 20 kohm
```

## Results

The core is drawn and every bench simulates its extracted netlist (capacitance only). The other blocks are
schematic, with junction areas and estimated wire loads. The model figures come from the Python model, whose
parameters are measured by its own block decks at the same corner and temperature, with the nodes' C(V) read
on a copy of the extracted netlist whose lumped and zero-area junctions are mended. The logic's figures come
from its routed layout. The figures come from one `.ci/run` (`make check`) on a clean clone of commit 9aa7193
with an empty HOME, where signoff/core.toml ended SIGNOFF PASS and signoff/hulda.toml SIGNOFF OPEN, open only
on the rows in signoff/pending. Its run time is in Runs outside CI, Run times of make check.

| Figure | Limit | Result | View | Status |
|---|---|---|---|---|
| in-band SNDR, 0.71-span sine, 0.3% ratio error beyond the systematic one | at least 78 dB | 79.26 to 80.85 dB (tt 79.62 / 80.44, ss_cold 79.26 / 79.86, ff_hot 80.50 / 80.85 at 70 / -10 C) | model | met |
| in-band SNDR, stretch target | at least 81 dB | missed by 0.15 to 1.74 dB; without the noise estimates 80.86 to 83.16 dB, so kT/C (4.49 to 5.64 uV) and the buffer's noise (3.1 to 3.3 uV) set most of it, and at ss_cold and 70 C the residual steps as well | model | missed |
| in-band kT/C noise, estimate | at most 7 uV | 4.49 to 5.64 uV | model | met |
| NTF peak gain | at most 1.5 | 1.462 | model | met |
| harmonic suppression by the shaping loop | at least 20 dB | 22.36 to 34.75 dB | model | met |
| model against transistors, held outputs of the eight judged words | at most 150 uV rms | 16.6 uV at tt, 16.6 uV at ss_cold, 18.7 uV at ff_hot | model, extracted | met |
| model against transistors, frame averages of VOUT (project rows) | 150 uV rms, 20 uV spread | 22.0 / 21.8 / 22.0 uV rms, spread 10.4 / 13.6 / 17.9 uV (tt / ss_cold / ff_hot) | model, extracted | met |
| slope of each node's capacitance, 0.3 to 0.7 V (project rows) | within 5 fF/V | -3.21 to +3.17 fF/V on the mended copy, -30.2 to -36.1 fF/V on the netlist as extracted | extracted | mended met, as extracted pending (tool) |
| largest extracted coupling of CH to another net (project row) | at most 0.5 fF | 0.38 fF, to the hold gate | extracted | met |
| held-output error after the fit, eight judged words | at most 1 LSB | 0.084 LSB at tt, 0.072 LSB at ss_cold, 0.125 LSB at ff_hot | extracted | met |
| offset at mid-scale, untrimmed | reported | -6.02 mV at tt, -4.26 mV at ss_cold, -8.15 mV at ff_hot | extracted | reported |
| gain error, untrimmed | reported | +0.275% at tt, +0.223% at ss_cold, +0.318% at ff_hot | extracted | reported |
| active power at tt, 768 kS/s, with the routed logic | at most 800 uW | 747.6 uW (669.5 uW analog and phase generator, 78.1 uW logic) | extracted, routed | met |
| wake-up to 100 uV of the final held output | at most 10 us | 2.43 us at tt, 2.43 us at ss_cold, 2.10 us at ff_hot, from code 4095 before a 2 us power-down | extracted | met |
| output peak after the PD release (project row) | at most VREFP + 50 mV | 0.693 V at tt, 0.691 V at ss_cold, 0.695 V at ff_hot | extracted | met |
| power-down current, both supplies | at most 200 nA | 38.8 nA at tt, 26.1 nA at ss_cold, 83.5 nA at ff_hot | extracted | met |
| power-down current for 5.2 ms with CLK stopped and every request high (project row) | at most 200 nA | 17.8 nA at tt, 3.9 nA at ss_cold, 85.7 nA at ff_hot | extracted | met |
| buffer phase margin, -10 and 70 C | at least 60 degrees | 96.3 degrees at worst (ff_hot, -10 C) | schematic | met |
| buffer settling to 50 uV | at most 0.6 us | 0.351 us at worst (ss_cold, 70 C) | schematic | met |
| buffer driver current at 0.7 V (project row) | at least 70 uA | 79.8 uA at worst (ss_cold, -10 C) | schematic | met |
| buffer noise in band on CH, estimate from .noise (project row) | at most 4 uV | 3.29 uV at worst (ss_cold, 70 C) | schematic | met |
| buffer harmonics of the test sine, static transfer (project row) | at most 1.5 uV | 0.128 uV at worst (ff_hot, 70 C) | schematic | met |
| buffer input offset, 30 mismatch samples at tt (project row) | reported | -1.42 mV to +1.10 mV at 3 sigma | schematic | reported |
| bias current after a ramp and after PD | at least 1 uA | 3.98 uA at worst (ss_cold, -10 C) | schematic | met |
| bias start-up, overshoot, power-down current (project rows) | 1 us, 5%, 25 nA | 0.126 us, 0.063%, 0.062 nA at worst | schematic | met |
| C1/C2 ratio error, 30 mismatch samples at tt | within 0.3% at 3 sigma | -0.023% to +0.052% at 3 sigma | extracted | met |
| systematic ratio error of the drawn core, mismatch off (signoff/core.toml) | within 0.05% | +0.010% to +0.011% over the corners | extracted | met |
| non-overlap at the switch gates | 1.5 to 4 ns | 2.01 to 3.66 ns | schematic | met |
| hold gate drive across the clock edges inside the hold | at least 90% of AVDD | 100% at every corner | schematic | met |
| RTL testbench failures against the model's vectors, unknown outputs after reset | 0, 0 | 0, 0 | RTL | met |
| logic routing violations, setup and hold slack at slow and fast with a 5% derate | 0, not negative | 0, 9.601 ns, 0.105 ns | routed | met |
| logic power at 12.288 MHz, logic leakage at typical, routed cells (project rows) | 80 uW, reported, 800 | 78.1 uW, 167.2 nA (4.97 uA at ff, 1.32 V and 70 C), 1107 cells | routed | cells over, pending |

The logic is not gated in power-down: it leaks 167.2 nA at typical and 4.97 uA at ff, 1.32 V and 70 C,
which the analog blocks' power-down budget does not count. The model agrees with the transistors less
closely than before the presets were reordered, because it starts CH at 0 V where the transistors' CH sits
near 0.25 V when the first preset hold closes (design notes, Model start after a reset).
signoff/pending lists what is not met or not built, and the Design notes keep what failed on the way.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| AVDD | supply | 3.3 V ±10% | switches, level-shifter outputs, buffer, bias |
| DVDD | supply | 1.2 V ±10% | logic, phase generator, level-shifter inputs |
| VSS | ground | 0 V | one ground for both domains |
| VREFP, VREFN | input | 0.7 V, 0.3 V | references, driven through 50 ohm in every testbench |
| CLK | input | DVDD | 12.288 MHz, 50% duty |
| RST_N | input | DVDD | asynchronous reset of the logic, released synchronously |
| PD | input | DVDD | power-down request, asynchronous |
| DIN[11:0] | input | DVDD | offset binary, taken at the CLK rising edge while LOAD is high |
| LOAD | output | DVDD | high for one clock in every 16 |
| VOUT | output | 0.3 to 0.7 V | held output, for a load of 10 pF in parallel with 20 kohm |

The ideal output is VREFN + (VREFP - VREFN) code / 4096, so one LSB is 97.66 uV.

## Sign-off

The project is signed off by `signoff`, a required tool that must be installed on the machine. Its verdict is
the last line of `signoff run signoff/hulda.toml`, and only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in signoff/pending, the list of what is not met or not built
yet, which `make check` prints.

## Use

| Command | What it does |
|---|---|
| `make sim` | the flow (its logic power is part of the active power), then the whole circuit at typical into build/sim/, listing each word as the logic takes it and printing the held outputs |
| `make test` | the pytest suite, after installing pytest, numpy and scipy with pip if they are missing |
| `make check` | the tests, then `signoff run` on every configuration in signoff/, then the pending list |
| `make layout` | the core's GDS from layout/hulda_core.py, into build/gds/ |
| `make outside` | the runs kept out of CI (charge residue, AVDD before DVDD, DVDD removal, wake-up with the clock stopped) |
| `make crossings` | the block benches at supply, temperature and passive crossings of the corners, outside CI |
| `make flow` | the logic through the stock ORFS flow and its leakage deck, into build/flow/ (about 8 minutes) |
| `make plots` | the datasheet pictures from the run folders of the last `make check`, with matplotlib |

The test command is `make check`. It needs ngspice 45, Icarus Verilog, Yosys, OpenROAD with ORFS in $FLOW_HOME, Magic, Netgen, KLayout's Python
module ($PYTHON_EXE, or the klayout package from PyPI), the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with numpy,
scipy and pytest, and signoff. `.ci/run` installs the Python packages and runs it.
A whole `make check` took 29.9 minutes and 163 CPU minutes on eight cores in the clean run of commit 8e11df5,
and 64.7 minutes and 387 CPU minutes in that of commit 7e7090b, over the aim of about 120 CPU minutes
(signoff/pending, review-W2). The longest runs are the convert bench (its transient and the model's
block decks beside it), the wake bench and the model bench at its six points.

## Layout of the tree

| Folder | Content |
|---|---|
| design/ | one SPICE subcircuit a file, hulda_top.spice for the wiring |
| rtl/ | the control logic in SystemVerilog |
| tb/ | SystemVerilog testbenches and the d_cosim wrapper |
| benches/ | ngspice decks, benches/outside/ for runs kept out of CI |
| layout/ | the core's layout script and its picture |
| measure/ | Python measurement code for the benches |
| model/ | Python behavioural model |
| signoff/ | the configurations (hulda.toml for the whole macro, core.toml for the drawn core), the locked limits and the pending list |
| tests/ | pytest, tests/faults/ for planted faults |
| doc/ | design review, design notes |
