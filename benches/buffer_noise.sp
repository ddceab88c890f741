hulda_buf in-band output noise with its input on the floating hold capacitor, estimate from .noise

.include design/hulda_core.spice
.include design/hulda_bias.spice
.include design/hulda_buf.spice

vavdd avdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 50
vrefp vrefp_src 0 0.7
rrefp vrefp_src vrefp 50
vrefn vrefn_src 0 0.3
rrefn vrefn_src vrefn 50

* core between conversions: hold switches open, reset closed
vgate_on gate_on 0 {vdd}
vgate_off gate_off 0 0
xcore vrefp vrefn ch gate_off gate_off gate_off gate_off
+ gate_off gate_on gate_on gate_off gate_on avdd 0 hulda_core

* the inductor sets the held level at dc without adding noise, and resonates with ch near 1.3 hz,
* far below the band, so ch floats from 20 hz up as it does while the hold is open
vlevel level 0 dc 0.5 ac 1
lhold level ch 1e9

xbias ibias pd avdd 0 hulda_bias
xbuf ch out out ibias pd avdd 0 hulda_buf

* next stage
xrl out 0 0 rppd w=1u l=77.5u b=0
xcl out 0 cap_cmim w=81.6u l=81.6u

.control
set num_threads=1
foreach level 0.3 0.5 0.7
  alter vlevel dc = $level
  noise v(out) vlevel dec 20 20 20k
  let noise_uv = 1e6*onoise_total
  echo noise_uv = $&noise_uv
  destroy all
end
.endc

.end
