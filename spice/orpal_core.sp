* ----------------------------------------------------------------------------
* orpal_core.sp    ORPAL synthesizer core, analog top level
* ----------------------------------------------------------------------------

* Logic-side inputs (l*) are the raw outputs of the loop logic, each entering
* the analog blocks through a kit cell, because every device counts in the
* closed-loop transient. The selects and the band code go through two-device
* kit inverters (the band code arrives inverted, lband_n), and carry, swap and
* nint through HB1xp67, the kit's four-device buffer. The divider and the PFDs have their
* own resets, so that the PFDs can be released while both phases are low and
* the divider after them.
.subckt orpal_core vdd vss ref en rst_div rst_pfd preset
+ lsel15 lsel14 lsel13 lsel12 lsel11 lsel10 lsel9 lsel8 lsel7 lsel6 lsel5 lsel4 lsel3 lsel2 lsel1 lsel0
+ lcarry lswap lnint3 lnint2 lnint1 lnint0
+ lband_n5 lband_n4 lband_n3 lband_n2 lband_n1 lband_n0
+ ck_out vctrl hi lo pa pb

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
Xbuf_carry  vss vdd lcarry carry HB1xp67_ASAP7_75t_R
Xbuf_swap   vss vdd lswap  swap  HB1xp67_ASAP7_75t_R
Xbuf_nint3  vss vdd lnint3 nint3 HB1xp67_ASAP7_75t_R
Xbuf_nint2  vss vdd lnint2 nint2 HB1xp67_ASAP7_75t_R
Xbuf_nint1  vss vdd lnint1 nint1 HB1xp67_ASAP7_75t_R
Xbuf_nint0  vss vdd lnint0 nint0 HB1xp67_ASAP7_75t_R
Xinv_band5 vss vdd lband_n5 band5 INVxp67_ASAP7_75t_R
Xinv_band4 vss vdd lband_n4 band4 INVxp67_ASAP7_75t_R
Xinv_band3 vss vdd lband_n3 band3 INVxp67_ASAP7_75t_R
Xinv_band2 vss vdd lband_n2 band2 INVxp67_ASAP7_75t_R
Xinv_band1 vss vdd lband_n1 band1 INVxp67_ASAP7_75t_R
Xinv_band0 vss vdd lband_n0 band0 INVxp67_ASAP7_75t_R
Xbuf_refb   vss vdd ref    refb  INVx1_ASAP7_75t_R

* Interface wiring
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
Cw_carry  carry  vss {cwire}
Cw_swap   swap   vss {cwire}
Cw_nint3  nint3  vss {cwire}
Cw_nint2  nint2  vss {cwire}
Cw_nint1  nint1  vss {cwire}
Cw_nint0  nint0  vss {cwire}
Cw_band5  band5  vss {cwire}
Cw_band4  band4  vss {cwire}
Cw_band3  band3  vss {cwire}
Cw_band2  band2  vss {cwire}
Cw_band1  band1  vss {cwire}
Cw_band0  band0  vss {cwire}
Cw_refb   refb   vss {cwire}

* ----------------------------------------------------------------------------
* Oscillator and dividers
* ----------------------------------------------------------------------------

Xbias    vdd vss en vbn vbp vmid vlo vhi                    bias
Xvco     vdd vss en vctrl band5 band4 band3 band2 band1 band0 osc vco
Xclkbuf  vdd vss osc ck_div ck_out                           clkbuf
Xdivider vdd vss ck_div rst_div nint3 nint2 nint1 nint0 carry div divider
Xdelay   vdd vss ck_div div dly                              delay_cell

* ----------------------------------------------------------------------------
* PFD/DAC, filter and monitor
* ----------------------------------------------------------------------------

Xpfd_dac vdd vss ck_div div dly swap ref rst_pfd vbn vbp en
+ sel_n15 sel_n14 sel_n13 sel_n12 sel_n11 sel_n10 sel_n9 sel_n8 sel_n7 sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0
+ vctrl pa pb pfd_dac
Xfilter  vdd vss vctrl preset vmid                           loop_filter
Xmonitor vdd vss refb vctrl vlo vhi hi lo                    vctrl_monitor

.ends orpal_core
