hulda_buf static transfer into its load from 0.3 to 0.7 V

.include design/hulda_core.spice
.include design/hulda_bias.spice
.include design/hulda_buf.spice

* harmonics of a few uV on 0.5 V need a far tighter solution than the default
.options reltol=1e-6 vntol=1e-9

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
save v(inp) v(out)
dc vin 0.3 0.7 1m
wrdata transfer.txt v(inp) v(out)
.endc

.end
