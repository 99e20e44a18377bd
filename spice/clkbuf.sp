* ----------------------------------------------------------------------------
* clkbuf.sp    oscillator clock buffer, divider and output taps
* ----------------------------------------------------------------------------

* The ring's osc node is high for about 53.5 % of the cycle at 3.9 GHz,
* because only its falling edges are starved. The input inverter's PMOS is
* three times its NMOS, which raises the threshold and brings ck_out back
* to 50 % at that point. Both taps are two inversions from osc.
.subckt clkbuf vdd vss osc ck_div ck_out

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

Npi  mid    osc vdd vdd  pmos_rvt l=20n nfin=6   $ 6 fins: threshold set for 50 % at ck_out
Nni  mid    osc vss vss  nmos_rvt l=20n nfin=2   $ 2 fins: light load on the ring node

* ----------------------------------------------------------------------------
* Taps
* ----------------------------------------------------------------------------

Npd  ck_div mid vdd vdd  pmos_rvt l=20n nfin=4   $ 4 fins: 11 ps edges into the flop clocks
Nnd  ck_div mid vss vss  nmos_rvt l=20n nfin=3   $ 3 fins: fall matched to rise
Npo  ck_out mid vdd vdd  pmos_rvt l=20n nfin=6   $ 6 fins: 17 ps edges into the INVx8 repeater
Nno  ck_out mid vss vss  nmos_rvt l=20n nfin=4   $ 4 fins: fall matched to rise

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwosc  osc    vss {cwire}
Cwmid  mid    vss {cwire}
Cwdiv  ck_div vss {cwire}
Cwout  ck_out vss {cwire}

.ends clkbuf
