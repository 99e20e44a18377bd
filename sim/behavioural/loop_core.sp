* ----------------------------------------------------------------------------
* loop_core.sp    behavioural loop around the co-simulated logic
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Reference and resets
* ----------------------------------------------------------------------------

vref_control ref_control 0 0
aref         ref_control ref reference
.model reference d_osc cntl_array=[0 1] freq_array=[{fref} {fref}]
+      duty_cycle=0.5 init_phase={ref_phase} rise_delay=1p fall_delay=1p

vlogic_reset   logic_release   0 pwl 0 0 {t_logic}   0 {t_logic + 1p}   1
vdivider_reset divider_hold    0 pwl 0 1 {t_divider} 1 {t_divider + 1p} 0
vpfd_reset     pfd_hold        0 pwl 0 1 {t_pfd}     1 {t_pfd + 1p}     0
areset [logic_release divider_hold pfd_hold] [rst_n divider_rst pfd_rst] reset_edge
.model reset_edge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* ----------------------------------------------------------------------------
* Oscillator, divider, delay cell, muxes and retimers
* ----------------------------------------------------------------------------

xvco   vctrl ck vco fband={fband} kv={kv}
aphase [ck divider_rst swap carry nint_q3 nint_q2 nint_q1 nint_q0]
+      [pa pb div dly] phase_path

* ----------------------------------------------------------------------------
* Phase detectors, cells and filter
* ----------------------------------------------------------------------------

xpfd_a ref pa pfd_rst up_a dn_a pfd
xpfd_b ref pb pfd_rst up_b dn_b pfd

xcell0  cell_sel0  up_a dn_a up_b dn_b vctrl cp_cell
xcell1  cell_sel1  up_a dn_a up_b dn_b vctrl cp_cell
xcell2  cell_sel2  up_a dn_a up_b dn_b vctrl cp_cell
xcell3  cell_sel3  up_a dn_a up_b dn_b vctrl cp_cell
xcell4  cell_sel4  up_a dn_a up_b dn_b vctrl cp_cell
xcell5  cell_sel5  up_a dn_a up_b dn_b vctrl cp_cell
xcell6  cell_sel6  up_a dn_a up_b dn_b vctrl cp_cell
xcell7  cell_sel7  up_a dn_a up_b dn_b vctrl cp_cell
xcell8  cell_sel8  up_a dn_a up_b dn_b vctrl cp_cell
xcell9  cell_sel9  up_a dn_a up_b dn_b vctrl cp_cell
xcell10 cell_sel10 up_a dn_a up_b dn_b vctrl cp_cell
xcell11 cell_sel11 up_a dn_a up_b dn_b vctrl cp_cell
xcell12 cell_sel12 up_a dn_a up_b dn_b vctrl cp_cell
xcell13 cell_sel13 up_a dn_a up_b dn_b vctrl cp_cell
xcell14 cell_sel14 up_a dn_a up_b dn_b vctrl cp_cell
xcell15 cell_sel15 up_a dn_a up_b dn_b vctrl cp_cell

xfilter vctrl loop_filter
.ic v(vctrl)={vlock} v(xfilter.mid)={vlock}

* ----------------------------------------------------------------------------
* Loop logic
* ----------------------------------------------------------------------------

alogic [frac19 frac18 frac17 frac16 frac15 frac14 frac13 frac12 frac11 frac10
+       frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0
+       nint3 nint2 nint1 nint0 dwa_en lut_en swap_en cancel_en rst_n ref]
+      [nint_q3 nint_q2 nint_q1 nint_q0 mcode3 mcode2 mcode1 mcode0 swap carry
+       sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+       sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0] loop_logic

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------

* 80 ps ramps keep crossings exact on the 20 ps output grid
aprobe [ck ref pa pb div dly swap] [ck_v ref_v pa_v pb_v div_v dly_v swap_v] probe
.model probe dac_bridge out_low=0 out_high=1 t_rise=80p t_fall=80p

.options method=trap interp
