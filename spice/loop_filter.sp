* ----------------------------------------------------------------------------
* loop_filter.sp    Second-order loop filter with preset drivers
* ----------------------------------------------------------------------------
* Each filter node has its own unity-gain preset amplifier, a five-device
* pair whose tail is the preset switch. The output mirror is twice the diode
* side, and the feedback device twice the input device, so the pull-up from
* an empty node is twice the input device's current and still above 0.5 mA
* at the slow corner. While preset is low the tails are open and NxH holds
* each mirror gate at vdd, which leaves only the off leakage.

.subckt loop_filter vdd vss vctrl preset vmid

* filter
R1  vctrl c1  {3.5k*rfac}
C1  c1    vss {43p*cfac}
C2  vctrl vss {3.3p*cfac}

* reference hold
* The pair gates pull charge from vmid when the tails close. This cap holds
* vmid within 15 mV so the pull-up side keeps its drive.
CM  vmid  vss {4p*cfac}

* vctrl driver
NAT ta    preset vss vss nmos_rvt l=20n nfin=108 $ tail switch, triode at 1.2 mA
NA1 da    vmid   ta  vss nmos_lvt l=80n nfin=360 $ 0.29 mA at the slow corner, doubled by the mirror
NA2 vctrl vctrl  ta  vss nmos_lvt l=80n nfin=666 $ twice NA1 less 8 %, cancels the systematic offset
NA3 da    da     vdd vdd pmos_rvt l=80n nfin=180 $ rvt keeps the off leakage low
NA4 vctrl da     vdd vdd pmos_rvt l=80n nfin=360 $ twice NA3
NAH da    preset vdd vdd pmos_rvt l=20n nfin=2   $ parks the mirror gate at vdd

* c1 driver
NBT tb    preset vss vss nmos_rvt l=20n nfin=108 $ tail switch, triode at 1.2 mA
NB1 db    vmid   tb  vss nmos_lvt l=80n nfin=360 $ 0.29 mA at the slow corner, doubled by the mirror
NB2 c1    c1     tb  vss nmos_lvt l=80n nfin=666 $ twice NB1 less 8 %, cancels the systematic offset
NB3 db    db     vdd vdd pmos_rvt l=80n nfin=180 $ rvt keeps the off leakage low
NB4 c1    db     vdd vdd pmos_rvt l=80n nfin=360 $ twice NB3
NBH db    preset vdd vdd pmos_rvt l=20n nfin=2   $ parks the mirror gate at vdd

Cwvctrl vctrl vss {cwire}
Cwc1    c1    vss {cwire}
Cwta    ta    vss {cwire}
Cwda    da    vss {cwire}
Cwtb    tb    vss {cwire}
Cwdb    db    vss {cwire}

.ends loop_filter
