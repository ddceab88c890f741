hulda-dac capacitance of the C1 and C2 nodes against voltage, every switch open
vavdd avdd 0 {vdd}
vrefp vrefp_src 0 0.7
rrefp vrefp_src vrefp 50
vrefn vrefn_src 0 0.3
rrefn vrefn_src vrefn 50

* every switch open and the share and hold dummies on, as while a node floats
vgate_on gate_on_src 0 {vdd}
rgate_on gate_on_src gate_on 100
vgate_off gate_off_src 0 0
rgate_off gate_off_src gate_off 100
xcore vrefp vrefn ch gate_off gate_off gate_off gate_off
+ gate_off gate_on gate_off gate_off gate_on avdd 0 hulda_core

* ngspice joins the top-level node xcore.n1 to the core's own n1 when it flattens the netlist
vn1 xcore.n1 0 dc 0.5 ac 0
vn2 xcore.n2 0 dc 0.5 ac 0
vch ch 0 dc 0.5

.control
set num_threads=1
alter @vn1[acmag] = 1
foreach level 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75
  alter vn1 dc = $level
  ac lin 1 10k 10k
  let farad = -imag(i(vn1))/(2*pi*10e3)
  echo capacitance vn1 $level
  print farad
  destroy all
end
alter vn1 dc = 0.5
alter @vn1[acmag] = 0

alter @vn2[acmag] = 1
foreach level 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75
  alter vn2 dc = $level
  ac lin 1 10k 10k
  let farad = -imag(i(vn2))/(2*pi*10e3)
  echo capacitance vn2 $level
  print farad
  destroy all
end
.endc
.end
