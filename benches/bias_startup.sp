hulda_bias start-up on a slow supply ramp and on power-down release

.include design/hulda_bias.spice
.include design/hulda_buf.spice

* supply ramp
vsup avsrc 0 pwl(0 0 100u {vdd})
rsup avsrc avdd 1

* pd rides on avdd so that it stays at 0 V through the ramp and reaches avdd when high
vpd pdsrc avdd pwl(0 0 100u {-vdd} 125u {-vdd} 125.001u 0 145u 0 145.001u {-vdd})
rpd pdsrc pd 50

* buffer as the load of the reference
vin insrc 0 dc 0.5
rin insrc inp 50
xch inp 0 cap_cmim w=103u l=103u
vbias avdd avdd_bias 0
xbias ibias_b pd avdd_bias 0 hulda_bias
vmeter ibias_u ibias_b 0
xbuf inp out out ibias_u pd avdd 0 hulda_buf
xrl out 0 0 rppd w=1u l=77.5u b=0
xcl out 0 cap_cmim w=81.6u l=81.6u

.control
set num_threads=1
save i(vmeter) i(vbias) v(pd)
tran 20n 160u
let stop = time[length(time)-1]
if stop > 159.9u
  meas tran ramp_end find i(vmeter) at=120u
  meas tran released find i(vmeter) at=158u
  let iref_ua = 1e6*ramp_end
  print iref_ua
  let iref_ua = 1e6*released
  print iref_ua

  * own supply of the bias over the last 5 us of power-down
  meas tran pd_supply avg i(vbias) from=140u to=145u
  let bias_pd_na = 1e9*pd_supply
  print bias_pd_na

  wrdata bias_wave.txt i(vmeter) v(pd)
else
  echo transient stopped early
end
.endc

.end
