# hulda-dac

hulda-dac is a 12-bit serial two-capacitor audio DAC hard macro for hearing-aid and earbud SoCs on IHP SG13G2.
It converts one offset-binary word in 16 cycles of a 12.288 MHz clock, so the output rate is 768 kS/s, and it
targets 78 dB in-band SNDR over 20 kHz and a wake-up from power-down within 10 us.

Two equal 16 pF MIM capacitors take turns in each bit cycle. One is charged to VREFP or VREFN and then shares
its charge with the other. A sign selector in the logic decides which capacitor is charged, so the ratio error
of the pair leaves the audio band as second-order shaped noise instead of harmonics (Steensgaard, Moon and
Temes, "Mismatch-Shaping Serial Digital-to-Analog Converter", section 3.2). After the twelfth share the result
is passed to a 16 pF hold capacitor and a unity-gain buffer drives the output.

```
 DIN[11:0] PD RST_N CLK
     |      |    |    |
  +--v------v----v----v--+  c1p c1n c2p c2n   +-------------+  7  +-------------+   +------------+
  | hulda_ctrl (logic)   |-- rst share hold ->| hulda_phase |---->| hulda_ls x8 |-->| hulda_core |
  | sequencer, selector  |                    | phases, PD  |     | DVDD->AVDD  |   | C1 C2 CH   |
  +----------------------+        CLK ------->| header      |     +------+------+   +-----+------+
                                                 PD --------------------+ pd_av          | ch
                                             +------------+  ibias  +--v-----------+     |
                                             | hulda_bias |-------->| hulda_buf    |<----+
                                             +------------+         | 2-stage      |---> VOUT
                                                                    +--------------+  10 pF || 20 kohm
```

## Results

RESULTS_TABLE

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
| `make sim` | the whole circuit at typical, printing the held outputs |
| `make check` | the tests, then `signoff run` on every configuration in signoff/, then the pending list |

The test command is `make check`. It needs ngspice 45, Icarus Verilog, Yosys, the IHP SG13G2 PDK under
$PDK_ROOT, Python 3 with numpy, scipy and pytest, and signoff. `.ci/run` installs the Python packages and runs it.

## Layout of the tree

| Folder | Content |
|---|---|
| design/ | one SPICE subcircuit a file, hulda_top.spice for the wiring |
| rtl/ | the control logic in SystemVerilog |
| tb/ | SystemVerilog testbenches and the d_cosim wrapper |
| benches/ | ngspice decks, benches/outside/ for runs kept out of CI |
| model/ | Python measurement code |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, tests/faults/ for planted faults |
| doc/ | design review, design notes |
