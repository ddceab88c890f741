* hulda_phase and hulda_ls: non-overlap at the switch gates and supply current

.include design/hulda_phase.spice
.include design/hulda_ls.spice

.param tper = {1/12.288e6}
.param tframe = {10*tper}
.param tpd = {21*tper + 20n}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vlogic dvdd_logic 0 {dvdd}

* clock and power-down
vclk clk_src 0 pulse(0 {dvdd} 0 1n 1n {tper/2 - 1n} {tper})
rclk clk_src clk 50
vpd pd_src 0 pulse(0 {dvdd} {tpd} 1n 1n 1 2)
rpd pd_src pd 50

* requests, frame of 10 clocks, launched at the clock falling edge as the logic does
* rst 0 8, c1p 1 9, c2n 2, c1n 3, c2p 4, share 1-4 8, hold 5-7
vrst0 rst_src rst_mid pulse(0 {dvdd} {0*tper + tper/2} 1n 1n {1*tper - 1n} {tframe})
vrst1 rst_mid 0 pulse(0 {dvdd} {8*tper + tper/2} 1n 1n {1*tper - 1n} {tframe})
vc1p0 c1p_src c1p_mid pulse(0 {dvdd} {1*tper + tper/2} 1n 1n {1*tper - 1n} {tframe})
vc1p1 c1p_mid 0 pulse(0 {dvdd} {9*tper + tper/2} 1n 1n {1*tper - 1n} {tframe})
vc2n c2n_src 0 pulse(0 {dvdd} {2*tper + tper/2} 1n 1n {1*tper - 1n} {tframe})
vc1n c1n_src 0 pulse(0 {dvdd} {3*tper + tper/2} 1n 1n {1*tper - 1n} {tframe})
vc2p c2p_src 0 pulse(0 {dvdd} {4*tper + tper/2} 1n 1n {1*tper - 1n} {tframe})
vhold hold_src 0 pulse(0 {dvdd} {5*tper + tper/2} 1n 1n {3*tper - 1n} {tframe})
vshare0 share_src share_mid pulse(0 {dvdd} {1*tper + tper/2} 1n 1n {4*tper - 1n} {tframe})
vshare1 share_mid 0 pulse(0 {dvdd} {8*tper + tper/2} 1n 1n {1*tper - 1n} {tframe})

* logic output cells, one plain buffer each
rrst rst_src rst_in 50
rc1p c1p_src c1p_in 50
rc1n c1n_src c1n_in 50
rc2p c2p_src c2p_in 50
rc2n c2n_src c2n_in 50
rshare share_src share_in 50
rhold hold_src hold_in 50
xbrst rst rst_in dvdd_logic 0 sg13g2_buf_1
xbc1p c1p c1p_in dvdd_logic 0 sg13g2_buf_1
xbc1n c1n c1n_in dvdd_logic 0 sg13g2_buf_1
xbc2p c2p c2p_in dvdd_logic 0 sg13g2_buf_1
xbc2n c2n c2n_in dvdd_logic 0 sg13g2_buf_1
xbshare share share_in dvdd_logic 0 sg13g2_buf_1
xbhold hold hold_in dvdd_logic 0 sg13g2_buf_1

* phase generator
xphase clk pd c1p c1n c2p c2n rst share hold sw_c1p sw_c1n sw_c2p sw_c2n sw_rst sw_share sw_hold run vdd_sw dvdd 0 hulda_phase

* shifters
xlsc1p sw_c1p pd_av o_c1p b_c1p vdd_sw avdd 0 hulda_ls
xlsc1n sw_c1n pd_av o_c1n b_c1n vdd_sw avdd 0 hulda_ls
xlsc2p sw_c2p pd_av o_c2p b_c2p vdd_sw avdd 0 hulda_ls
xlsc2n sw_c2n pd_av o_c2n b_c2n vdd_sw avdd 0 hulda_ls
xlsrst sw_rst pd_av o_rst b_rst vdd_sw avdd 0 hulda_ls
xlssh sw_share pd_av o_sh b_sh vdd_sw avdd 0 hulda_ls
xlshd sw_hold pd_av o_hd b_hd vdd_sw avdd 0 hulda_ls
xlspd run 0 run_av pd_av dvdd avdd 0 hulda_ls

* switch gate loads; the charge and reset complements drive no dummy
co_c1p o_c1p 0 0.4p
co_c1n o_c1n 0 0.4p
co_c2p o_c2p 0 0.4p
co_c2n o_c2n 0 0.4p
co_rst o_rst 0 0.4p
co_sh o_sh 0 0.4p
cb_sh b_sh 0 0.4p
co_hd o_hd 0 0.4p
cb_hd b_hd 0 0.4p

* pd_av fans out to seven shifters, the bias and the buffer
cpd_av pd_av 0 50f

.tran 0.1n {tpd + 2.1u}

.control
set num_threads=1
save v(avdd) v(dvdd) v(o_c1p) v(b_c1p) v(o_c1n) v(b_c1n) v(o_c2p) v(b_c2p) v(o_c2n) v(b_c2n) v(o_rst) v(b_rst) v(o_sh) v(b_sh) v(o_hd) v(b_hd) v(vdd_sw) v(pd_av) i(vdvdd) i(vavdd)
run

let va = v(avdd)[0]
let half = va/2
let tper = 1/12.288e6
let tpd = 21*tper + 20e-9
let failed = 0

* a share or hold switch counts as closed while out is high or its dummies' outb is low
foreach x sh hd
  let c_$x = (v(o_$x) + va - v(b_$x) + abs(v(o_$x) - va + v(b_$x)))/2
end
foreach x c1p c1n c2p c2n rst
  let c_$x = v(o_$x)
end

let gap_min = 1
let gap_max = -1
let hold_min = 2*va
let frame = 0
while frame < 2

  * phi1 switch opens, share closes in the same clock
  set clocks = ( 1 2 3 4 8 )
  set names = ( c1p c2n c1n c2p rst )
  let i = 1
  foreach f $clocks
    set x = $names[$&i]
    let tfall = (1 + frame*10 + $f)*tper + tper/2
    let topen = -1
    let tclose = -1
    meas tran topen when c_$x=$&half fall=1 td=$&tfall
    meas tran tclose when c_sh=$&half rise=1 td=$&tfall
    if topen < 0 or tclose < 0
      let failed = failed + 1
    end
    let gap = tclose - topen
    echo gap $x open to share close, frame $&frame clock $f: $&gap
    if gap < gap_min
      let gap_min = gap
    end
    if gap > gap_max
      let gap_max = gap
    end
    let i = i + 1
  end

  * share or hold opens, phi1 switch closes in the next clock
  set clocks = ( 1 2 3 7 7 8 )
  set openers = ( sh sh sh sh hd sh )
  set names = ( c2n c1n c2p rst rst c1p )
  let i = 1
  foreach f $clocks
    set x = $names[$&i]
    set y = $openers[$&i]
    let trise = (2 + frame*10 + $f)*tper
    let topen = -1
    let tclose = -1
    meas tran topen when c_$y=$&half fall=1 td=$&trise
    meas tran tclose when c_$x=$&half rise=1 td=$&trise
    if topen < 0 or tclose < 0
      let failed = failed + 1
    end
    let gap = tclose - topen
    echo gap $y open to $x close, frame $&frame clock $f: $&gap
    if gap < gap_min
      let gap_min = gap
    end
    if gap > gap_max
      let gap_max = gap
    end
    let i = i + 1
  end

  * hold gate across the two clock edges inside the hold
  let thold = (6 + frame*10)*tper + 10e-9
  let tlast = (9 + frame*10)*tper - 1e-9
  let hold_low = -1
  meas tran hold_low min c_hd from=$&thold to=$&tlast
  if hold_low < -0.5
    let failed = failed + 1
  end
  if hold_low < hold_min
    let hold_min = hold_low
  end

  let frame = frame + 1
end

* currents
let tstart = tper
let tstop = 21*tper
let tquiet = tpd + 1u
let tend = tpd + 2u
let idvdd = 1
let iavdd = 1
let ipd = 1
let vsw_min = -1
meas tran idvdd avg i(vdvdd) from=$&tstart to=$&tstop
meas tran iavdd avg i(vavdd) from=$&tstart to=$&tstop
meas tran ipd avg i(vdvdd) from=$&tquiet to=$&tend
meas tran vsw_min min v(vdd_sw) from=$&tstart to=$&tstop
if idvdd > 0.5 or iavdd > 0.5 or ipd > 0.5 or vsw_min < 0
  let failed = failed + 1
end

if failed > 0
  echo phase bench: $&failed measurements failed, no figures printed
else
  let nonoverlap_min_ns = gap_min*1e9
  let nonoverlap_max_ns = gap_max*1e9
  let hold_gate_min_pct = 100*hold_min/va
  let pd_idvdd_na = -ipd*1e9
  let active_idvdd_ua = -idvdd*1e6
  let active_iavdd_ua = -iavdd*1e6
  let vdd_sw_droop_mv = (v(dvdd)[0] - vsw_min)*1e3
  print nonoverlap_min_ns
  print nonoverlap_max_ns
  print hold_gate_min_pct
  print pd_idvdd_na
  print active_idvdd_ua
  print active_iavdd_ua
  print vdd_sw_droop_mv
end
.endc

.end
