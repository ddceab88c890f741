* supplies ramp up so the latches start from a defined state
* the logic's output cells have a supply of their own
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {dvdd})
vlogic dvdd_logic 0 pwl(0 0 100n {dvdd})

* references from the soc through 50 ohm
vrefp vrefp_src 0 0.7
rrefp vrefp_src vrefp 50
vrefn vrefn_src 0 0.3
rrefn vrefn_src vrefn 50

* reset released after the supplies
vrst rst_src 0 pwl(0 0 150n 0 151n {dvdd})
rrst rst_src rst_n 50

* logic in icarus, controls through kit cells
* icarus changes the requests at the clk falling edge itself, and each leaves through one
* plain buffer with no added delay, because hulda_phase holds them across that edge
.model hulda_in adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
.model hulda_out dac_bridge out_low=0 out_high={dvdd} t_rise=1n t_fall=1n
aclk [clk rst_n pd] [clk_d rst_n_d pd_d] hulda_in
alogic [clk_d rst_n_d pd_d] [load_d c1p_d c1n_d c2p_d c2n_d rst_d share_d hold_d] hulda_logic
aout [load_d c1p_d c1n_d c2p_d c2n_d rst_d share_d hold_d] [load_l c1p_l c1n_l c2p_l c2n_l rst_l share_l hold_l] hulda_out
xb_load load load_l dvdd_logic 0 sg13g2_buf_1
xb_c1p c1p c1p_l dvdd_logic 0 sg13g2_buf_1
xb_c1n c1n c1n_l dvdd_logic 0 sg13g2_buf_1
xb_c2p c2p c2p_l dvdd_logic 0 sg13g2_buf_1
xb_c2n c2n c2n_l dvdd_logic 0 sg13g2_buf_1
xb_rst rst rst_l dvdd_logic 0 sg13g2_buf_1
xb_share share share_l dvdd_logic 0 sg13g2_buf_1
xb_hold hold hold_l dvdd_logic 0 sg13g2_buf_1
