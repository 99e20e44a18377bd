* ----------------------------------------------------------------------------
* orpal_loop.sp    phase path, pump, filter, monitor and loop release
* ----------------------------------------------------------------------------

* Everything of the core that is not the oscillator, its buffer or the
* dividers. The settling run wraps this level in behavioural oscillator and
* dividers, and the core wraps it in the transistor ones, so both runs share
* every device here. Logic inputs (l*) enter through kit cells: the selects
* through two-device inverters and swap through the four-device buffer. The
* pump cells take each select in both polarities, from its inverter and
* from the logic's own output cell.

* The loop closes on the logic's close request. A flop on the reference's
* rising edge k drives the divider's release, so that the first pa and pb
* fall near edge k+1, and a flop on the falling edge after k (the rising
* edge of refb) releases both PFDs at once, about 2 ns after k and before the
* first pa. Each PFD then sees its first reference edge together with its own
* first feedback edge. Both flops are cleared while close is low, because
* their power-up state is arbitrary and a PFD left free would pump from the
* first reference edge.
.subckt orpal_loop vdd vss ref en close preset ck div dly
+ lsel15 lsel14 lsel13 lsel12 lsel11 lsel10 lsel9 lsel8 lsel7 lsel6 lsel5 lsel4 lsel3 lsel2 lsel1 lsel0
+ lswap rst_div vctrl hi lo pa pb

* ----------------------------------------------------------------------------
* Logic interface buffers
* ----------------------------------------------------------------------------

Xinv_sel15 vss vdd lsel15 sel_n15 INVxp67_ASAP7_75t_R
Xinv_sel14 vss vdd lsel14 sel_n14 INVxp67_ASAP7_75t_R
Xinv_sel13 vss vdd lsel13 sel_n13 INVxp67_ASAP7_75t_R
Xinv_sel12 vss vdd lsel12 sel_n12 INVxp67_ASAP7_75t_R
Xinv_sel11 vss vdd lsel11 sel_n11 INVxp67_ASAP7_75t_R
Xinv_sel10 vss vdd lsel10 sel_n10 INVxp67_ASAP7_75t_R
Xinv_sel9  vss vdd lsel9  sel_n9  INVxp67_ASAP7_75t_R
Xinv_sel8  vss vdd lsel8  sel_n8  INVxp67_ASAP7_75t_R
Xinv_sel7  vss vdd lsel7  sel_n7  INVxp67_ASAP7_75t_R
Xinv_sel6  vss vdd lsel6  sel_n6  INVxp67_ASAP7_75t_R
Xinv_sel5  vss vdd lsel5  sel_n5  INVxp67_ASAP7_75t_R
Xinv_sel4  vss vdd lsel4  sel_n4  INVxp67_ASAP7_75t_R
Xinv_sel3  vss vdd lsel3  sel_n3  INVxp67_ASAP7_75t_R
Xinv_sel2  vss vdd lsel2  sel_n2  INVxp67_ASAP7_75t_R
Xinv_sel1  vss vdd lsel1  sel_n1  INVxp67_ASAP7_75t_R
Xinv_sel0  vss vdd lsel0  sel_n0  INVxp67_ASAP7_75t_R
Xbuf_swap  vss vdd lswap swap  HB1xp67_ASAP7_75t_R
Xbuf_refb  vss vdd ref   refb  INVx1_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Loop release
* ----------------------------------------------------------------------------

Xrel_div   vss vdd ref     close    close    vdd rst_div  DFFASRHQNx1_ASAP7_75t_R
Xrel_inv   vss vdd rst_div released                    INVx1_ASAP7_75t_R
Xrel_pfd   vss vdd refb    released released vdd rst_pfd  DFFASRHQNx1_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Bias, PFD/DAC, filter and monitor
* ----------------------------------------------------------------------------

Xbias    vdd vss en vbn vbp vmid vlo vhi                    bias
Xpfd_dac vdd vss ck div dly swap ref rst_pfd vbn vbp en
+ sel_n15 sel_n14 sel_n13 sel_n12 sel_n11 sel_n10 sel_n9 sel_n8 sel_n7 sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0
+ lsel15 lsel14 lsel13 lsel12 lsel11 lsel10 lsel9 lsel8 lsel7 lsel6 lsel5 lsel4 lsel3 lsel2 lsel1 lsel0
+ vctrl pa pb pfd_dac
Xfilter  vdd vss vctrl preset vmid                           loop_filter
Xmonitor vdd vss refb vctrl vlo vhi hi lo                    vctrl_monitor

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_sel_n15 sel_n15 vss {cwire}
Cw_sel_n14 sel_n14 vss {cwire}
Cw_sel_n13 sel_n13 vss {cwire}
Cw_sel_n12 sel_n12 vss {cwire}
Cw_sel_n11 sel_n11 vss {cwire}
Cw_sel_n10 sel_n10 vss {cwire}
Cw_sel_n9  sel_n9  vss {cwire}
Cw_sel_n8  sel_n8  vss {cwire}
Cw_sel_n7  sel_n7  vss {cwire}
Cw_sel_n6  sel_n6  vss {cwire}
Cw_sel_n5  sel_n5  vss {cwire}
Cw_sel_n4  sel_n4  vss {cwire}
Cw_sel_n3  sel_n3  vss {cwire}
Cw_sel_n2  sel_n2  vss {cwire}
Cw_sel_n1  sel_n1  vss {cwire}
Cw_sel_n0  sel_n0  vss {cwire}
Cw_swap     swap     vss {cwire}
Cw_refb     refb     vss {cwire}
Cw_close    close    vss {cwire}
Cw_rst_div  rst_div  vss {cwire}
Cw_released released vss {cwire}
Cw_rst_pfd  rst_pfd  vss {cwire}

.ends orpal_loop
