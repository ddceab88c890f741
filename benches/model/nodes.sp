hulda-dac node capacitance against voltage and the buffer's static transfer
* At tt and -10 C the buffer's transfer sweep failed gmin stepping at every point and reached its
* operating points only through a transient op. A 1e12 ohm shunt on every node lets gmin stepping
* converge. At that point it moved the capacitances by under 1e-9 of their value and the transfer not at all.
.options rshunt=1e12
.include $ROOT/design/hulda_bias.spice
.include $ROOT/design/hulda_buf.spice

vavdd avdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 50
vrefp vrefp_src 0 0.7
rrefp vrefp_src vrefp 50
vrefn vrefn_src 0 0.3
rrefn vrefn_src vrefn 50

* every switch open, dummies closed, gates through about a shifter's output resistance
vgate_on gate_on_src 0 {vdd}
rgate_on gate_on_src gate_on 100
vgate_off gate_off_src 0 0
rgate_off gate_off_src gate_off 100
xcore vrefp vrefn ch gate_off gate_off gate_off gate_off
+ gate_off gate_on gate_off gate_off gate_on avdd 0 hulda_core

* each node held by its own source, whose current gives the node's capacitance
* ngspice joins the top-level node xcore.n1 to the core's own n1 when it flattens the netlist
vn1 xcore.n1 0 dc 0.5 ac 0
vn2 xcore.n2 0 dc 0.5 ac 0
vch ch 0 dc 0.5 ac 0

xbias ibias pd avdd 0 hulda_bias
xbuf ch vout vout ibias pd avdd 0 hulda_buf
cload vout 0 10p
rload vout 0 20k

.control
set num_threads=1

* each node alone from 0.25 to 0.75 V, the other two at mid-scale
* at 10 khz the buffer follows its input, so ch sees its input capacitance as the hold does
alter @vn1[acmag] = 1
foreach level 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75
  alter vn1 dc = $level
  ac lin 1 10k 10k
  let farad = -imag(i(vn1))/(2*pi*10e3)
  let ch_farad = -imag(i(vch))/(2*pi*10e3)
  echo capacitance vn1 $level
  print farad ch_farad
  destroy all
end
alter vn1 dc = 0.5
alter @vn1[acmag] = 0

alter @vn2[acmag] = 1
foreach level 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75
  alter vn2 dc = $level
  ac lin 1 10k 10k
  let farad = -imag(i(vn2))/(2*pi*10e3)
  let ch_farad = -imag(i(vch))/(2*pi*10e3)
  echo capacitance vn2 $level
  print farad ch_farad
  destroy all
end
alter vn2 dc = 0.5
alter @vn2[acmag] = 0

alter @vch[acmag] = 1
foreach level 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75
  alter vch dc = $level
  ac lin 1 10k 10k
  let farad = -imag(i(vch))/(2*pi*10e3)
  let ch_farad = -imag(i(vch))/(2*pi*10e3)
  echo capacitance vch $level
  print farad ch_farad
  destroy all
end
alter vch dc = 0.5
alter @vch[acmag] = 0

* buffer static transfer into its load
dc vch 0.25 0.75 0.01
wrdata transfer.txt v(ch) v(vout)
.endc
.end
