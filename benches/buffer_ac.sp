hulda_buf loop gain at three input levels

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
xbuf inp inn out ibias pd avdd 0 hulda_buf

* loop broken between out and inn
vinj inn out dc 0 ac 1

* next stage
xrl out 0 0 rppd w=1u l=77.5u b=0
xcl out 0 cap_cmim w=81.6u l=81.6u

.control
set num_threads=1
foreach level 0.3 0.5 0.7
  alter vin dc = $level

  * driver current left over the load at the top of the range
  if $level = 0.7
    op
    let driver_ua = 1e6*@n.xbuf.xmn6.nsg13_hv_nmos[ids]
    echo driver_ua = $&driver_ua
    destroy all
  end

  ac dec 40 1 1g
  let freq = real(frequency)
  let loop = -v(out)/v(inn)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let dc_db = loop_db[0]
  if $level = 0.5
    wrdata buffer_loop.txt loop_db loop_deg
  end
  echo dc_gain_db = $&dc_db

  * first fall through 0 dB, interpolated on log frequency
  let points = length(loop_db)
  let k = 1
  let found = 0
  while k < points
    if found = 0
      if loop_db[k-1] >= 0
        if loop_db[k] < 0
          let part = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
          let unity_hz = freq[k-1]*(freq[k]/freq[k-1])^part
          let unity_deg = loop_deg[k-1] + part*(loop_deg[k] - loop_deg[k-1])
          let found = 1
        end
      end
    end
    let k = k + 1
  end

  if found = 1
    let pm = 180 + unity_deg
    let gbw_mhz = unity_hz/1e6
    echo pm_deg = $&pm
    echo gbw_mhz = $&gbw_mhz
  else
    echo no unity-gain crossing at $level V
  end
  destroy all
end
.endc

.end
