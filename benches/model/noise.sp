hulda-dac buffer in-band output noise with its input on the floating hold capacitor, estimate from .noise
.include $ROOT/design/hulda_bias.spice
.include $ROOT/design/hulda_buf.spice

vavdd avdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 50
vrefp vrefp_src 0 0.7
rrefp vrefp_src vrefp 50
vrefn vrefn_src 0 0.3
rrefn vrefn_src vrefn 50

* core between conversions: hold open, reset closed
vgate_on gate_on_src 0 {vdd}
rgate_on gate_on_src gate_on 100
vgate_off gate_off_src 0 0
rgate_off gate_off_src gate_off 100
xcore vrefp vrefn ch gate_off gate_off gate_off gate_off
+ gate_off gate_on gate_on gate_off gate_on avdd 0 hulda_core

* the inductor sets the held level at dc and resonates with ch near 1.3 hz, far below the band,
* so ch floats from 20 hz up as it does while the hold is open
vlevel level 0 dc 0.5 ac 1
lhold level ch 1e9

xbias ibias pd avdd 0 hulda_bias
xbuf ch vout vout ibias pd avdd 0 hulda_buf
cload vout 0 10p
rload vout 0 20k

.control
set num_threads=1
foreach level 0.3 0.5 0.7
  alter vlevel dc = $level
  noise v(vout) vlevel dec 20 20 20k
  let noise_v = onoise_total
  echo noise at $level
  print noise_v
  destroy all
end
.endc
.end
