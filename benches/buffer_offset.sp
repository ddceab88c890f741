hulda_buf input offset in unity gain, mid-scale input from the held core

.include design/hulda_core.spice
.include design/hulda_bias.spice
.include design/hulda_buf.spice

vavdd avdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 50

* input through the core in its hold phase, with c1 on vrefp setting the level
vin insrc 0 dc 0.5
rin insrc vrefp 50
vrefn vrefn_src 0 0.3
rrefn vrefn_src vrefn 50
vgate_on gate_on 0 {vdd}
vgate_off gate_off 0 0
xcore vrefp vrefn inp gate_on gate_off gate_off gate_off
+ gate_on gate_off gate_off gate_on gate_off avdd 0 hulda_core

xbias ibias pd avdd 0 hulda_bias
xbuf inp out out ibias pd avdd 0 hulda_buf

* next stage
xrl out 0 0 rppd w=1u l=77.5u b=0
xcl out 0 cap_cmim w=81.6u l=81.6u

.control
set num_threads=1
save v(out) v(inp)
tran 10n 30u

* settled window, read by the post script
linearize v(inp) v(out)
wrdata offset_wave.txt v(inp) v(out)
.endc

.end
