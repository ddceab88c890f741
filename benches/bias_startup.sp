hulda_bias start-up on a slow supply ramp and on power-down release

.include design/hulda_bias.spice
.include design/hulda_buf.spice

* supply ramp
vsup avsrc 0 pwl(0 0 100u {vdd})
rsup avsrc avdd 1

* pd rides on avdd so that it stays at 0 V through the ramp and reaches avdd when high
vpd pdsrc avdd pwl(0 0 100u {-vdd} 125u {-vdd} 125.001u 0 135u 0 135.001u {-vdd})
rpd pdsrc pd 50

* buffer as the load of the reference
vin insrc 0 dc 0.5
rin insrc inp 50
xch inp 0 cap_cmim w=103u l=103u
xbias ibias_b pd avdd 0 hulda_bias
vmeter ibias_u ibias_b 0
xbuf inp out out ibias_u pd avdd 0 hulda_buf
xrl out 0 0 rppd w=1u l=77.5u b=0
xcl out 0 cap_cmim w=81.6u l=81.6u

.control
set num_threads=1
save i(vmeter) i(vsup) v(pd)
tran 20n 160u
let stop = time[length(time)-1]
if stop > 159.9u
  linearize i(vmeter) i(vsup)
  let step = time[1] - time[0]
  let at_ramp = floor(120u/step + 0.5)
  let at_release = floor(155u/step + 0.5)
  let pd_first = floor(133u/step + 0.5)
  let pd_last = floor(135u/step + 0.5)
  let ramp_end = 1e6*i(vmeter)[at_ramp]
  let released = 1e6*i(vmeter)[at_release]
  let pd_window = -i(vsup)[pd_first,pd_last]
  let pd_na = 1e9*mean(pd_window)
  echo iref_ua = $&ramp_end
  echo iref_ua = $&released
  echo pd_iavdd_na = $&pd_na
else
  echo transient stopped early
end
.endc

.end
