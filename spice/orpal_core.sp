* ----------------------------------------------------------------------------
* orpal_core.sp    ORPAL synthesizer core, analog top level
* ----------------------------------------------------------------------------

* The oscillator, its clock buffer and the dividers around the loop level of
* orpal_loop.sp. carry and nint enter through the kit's four-device buffer,
* and the band code arrives inverted (lband_n) and enters through two-device
* kit inverters.
.subckt orpal_core vdd vss ref en close preset
+ lsel15 lsel14 lsel13 lsel12 lsel11 lsel10 lsel9 lsel8 lsel7 lsel6 lsel5 lsel4 lsel3 lsel2 lsel1 lsel0
+ lcarry lswap lnint3 lnint2 lnint1 lnint0
+ lband_n5 lband_n4 lband_n3 lband_n2 lband_n1 lband_n0
+ ck_out vctrl hi lo pa pb

* ----------------------------------------------------------------------------
* Logic interface buffers
* ----------------------------------------------------------------------------

Xbuf_carry  vss vdd lcarry carry HB1xp67_ASAP7_75t_R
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

* ----------------------------------------------------------------------------
* Oscillator and dividers
* ----------------------------------------------------------------------------

Xvco     vdd vss en vctrl band5 band4 band3 band2 band1 band0 osc vco
Xclkbuf  vdd vss osc ck_div ck_out                           clkbuf
Xdivider vdd vss ck_div rst_div nint3 nint2 nint1 nint0 carry div divider
Xdelay   vdd vss ck_div div dly                              delay_cell

* ----------------------------------------------------------------------------
* Loop level
* ----------------------------------------------------------------------------

Xloop vdd vss ref en close preset ck_div div dly
+ lsel15 lsel14 lsel13 lsel12 lsel11 lsel10 lsel9 lsel8 lsel7 lsel6 lsel5 lsel4 lsel3 lsel2 lsel1 lsel0
+ lswap rst_div vctrl hi lo pa pb orpal_loop

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_carry  carry  vss {cwire}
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

.ends orpal_core
