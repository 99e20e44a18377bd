* ----------------------------------------------------------------------------
* orpal_core.sp    ORPAL synthesizer core, analog top level
* ----------------------------------------------------------------------------

* Logic-side inputs (l*) are the raw outputs of the loop logic, each entering
* the analog blocks through a kit buffer. HB1xp67 is the kit's buffer with the
* fewest devices, four, because 28 of them sit in the closed-loop transient. The divider and the PFDs have their
* own resets, so that the PFDs can be released while both phases are low and
* the divider after them.
.subckt orpal_core vdd vss ref en rst_div rst_pfd preset
+ lsel15 lsel14 lsel13 lsel12 lsel11 lsel10 lsel9 lsel8 lsel7 lsel6 lsel5 lsel4 lsel3 lsel2 lsel1 lsel0
+ lcarry lswap lnint3 lnint2 lnint1 lnint0
+ lband5 lband4 lband3 lband2 lband1 lband0
+ ck_out vctrl hi lo pa pb

* ----------------------------------------------------------------------------
* Logic interface buffers
* ----------------------------------------------------------------------------

Xbuf_sel15 vss vdd lsel15 sel15 HB1xp67_ASAP7_75t_R
Xbuf_sel14 vss vdd lsel14 sel14 HB1xp67_ASAP7_75t_R
Xbuf_sel13 vss vdd lsel13 sel13 HB1xp67_ASAP7_75t_R
Xbuf_sel12 vss vdd lsel12 sel12 HB1xp67_ASAP7_75t_R
Xbuf_sel11 vss vdd lsel11 sel11 HB1xp67_ASAP7_75t_R
Xbuf_sel10 vss vdd lsel10 sel10 HB1xp67_ASAP7_75t_R
Xbuf_sel9  vss vdd lsel9  sel9  HB1xp67_ASAP7_75t_R
Xbuf_sel8  vss vdd lsel8  sel8  HB1xp67_ASAP7_75t_R
Xbuf_sel7  vss vdd lsel7  sel7  HB1xp67_ASAP7_75t_R
Xbuf_sel6  vss vdd lsel6  sel6  HB1xp67_ASAP7_75t_R
Xbuf_sel5  vss vdd lsel5  sel5  HB1xp67_ASAP7_75t_R
Xbuf_sel4  vss vdd lsel4  sel4  HB1xp67_ASAP7_75t_R
Xbuf_sel3  vss vdd lsel3  sel3  HB1xp67_ASAP7_75t_R
Xbuf_sel2  vss vdd lsel2  sel2  HB1xp67_ASAP7_75t_R
Xbuf_sel1  vss vdd lsel1  sel1  HB1xp67_ASAP7_75t_R
Xbuf_sel0  vss vdd lsel0  sel0  HB1xp67_ASAP7_75t_R
Xbuf_carry  vss vdd lcarry carry HB1xp67_ASAP7_75t_R
Xbuf_swap   vss vdd lswap  swap  HB1xp67_ASAP7_75t_R
Xbuf_nint3  vss vdd lnint3 nint3 HB1xp67_ASAP7_75t_R
Xbuf_nint2  vss vdd lnint2 nint2 HB1xp67_ASAP7_75t_R
Xbuf_nint1  vss vdd lnint1 nint1 HB1xp67_ASAP7_75t_R
Xbuf_nint0  vss vdd lnint0 nint0 HB1xp67_ASAP7_75t_R
Xbuf_band5  vss vdd lband5 band5 HB1xp67_ASAP7_75t_R
Xbuf_band4  vss vdd lband4 band4 HB1xp67_ASAP7_75t_R
Xbuf_band3  vss vdd lband3 band3 HB1xp67_ASAP7_75t_R
Xbuf_band2  vss vdd lband2 band2 HB1xp67_ASAP7_75t_R
Xbuf_band1  vss vdd lband1 band1 HB1xp67_ASAP7_75t_R
Xbuf_band0  vss vdd lband0 band0 HB1xp67_ASAP7_75t_R
Xbuf_refb   vss vdd ref    refb  INVx1_ASAP7_75t_R

* Interface wiring
Cw_sel15  sel15  vss {cwire}
Cw_sel14  sel14  vss {cwire}
Cw_sel13  sel13  vss {cwire}
Cw_sel12  sel12  vss {cwire}
Cw_sel11  sel11  vss {cwire}
Cw_sel10  sel10  vss {cwire}
Cw_sel9   sel9   vss {cwire}
Cw_sel8   sel8   vss {cwire}
Cw_sel7   sel7   vss {cwire}
Cw_sel6   sel6   vss {cwire}
Cw_sel5   sel5   vss {cwire}
Cw_sel4   sel4   vss {cwire}
Cw_sel3   sel3   vss {cwire}
Cw_sel2   sel2   vss {cwire}
Cw_sel1   sel1   vss {cwire}
Cw_sel0   sel0   vss {cwire}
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
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ vctrl pa pb pfd_dac
Xfilter  vdd vss vctrl preset vmid                           loop_filter
Xmonitor vdd vss refb vctrl vlo vhi hi lo                    vctrl_monitor

.ends orpal_core
