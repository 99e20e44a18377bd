* ----------------------------------------------------------------------------
* vctrl_monitor.sp    clocked window comparators on vctrl
* ----------------------------------------------------------------------------

* Each comparator is a strong-arm latch that resets while ck is low and
* decides on its rising edge, followed by a NOR set-reset latch that holds the
* result for the whole cycle. The strong-arm outputs see only an inverter
* each, because a latch input on them loads them by its state and gave about
* 10 mV of hysteresis. Inputs are gates only, so vctrl, vlo and vhi draw no DC
* current but gate leakage.

.subckt vctrl_monitor vdd vss ck vctrl vlo vhi hi lo

* ----------------------------------------------------------------------------
* High comparator, hi = vctrl > vhi
* ----------------------------------------------------------------------------

Nh_tail ht   ck    vss vss nmos_rvt  l=20n nfin=2   $ 2 fins: decides within 100 ps at ss
Nh_in1  hd1  vctrl ht  vss nmos_slvt l=20n nfin=8   $ slvt, 8 fins: 0.25 V input, 10 mV offset sigma
Nh_in2  hd2  vhi   ht  vss nmos_slvt l=20n nfin=8   $ matched to Nh_in1
Nh_x1   ho1  ho2   hd1 vss nmos_rvt  l=20n nfin=2   $ 2 fins: regeneration
Nh_x2   ho2  ho1   hd2 vss nmos_rvt  l=20n nfin=2   $ matched to Nh_x1
Nh_px1  ho1  ho2   vdd vdd pmos_rvt  l=20n nfin=2   $ 2 fins: regeneration
Nh_px2  ho2  ho1   vdd vdd pmos_rvt  l=20n nfin=2   $ matched to Nh_px1
Nh_pr1  ho1  ck    vdd vdd pmos_rvt  l=20n nfin=1   $ 1 fin: 2 ns to reset
Nh_pr2  ho2  ck    vdd vdd pmos_rvt  l=20n nfin=1   $ matched to Nh_pr1

* state-free loads
Nh_pb1  hs1  ho1   vdd vdd pmos_rvt  l=20n nfin=1   $ 1 fin: light equal load on ho1
Nh_nb1  hs1  ho1   vss vss nmos_rvt  l=20n nfin=1   $ 1 fin: light equal load on ho1
Nh_pb2  hs2  ho2   vdd vdd pmos_rvt  l=20n nfin=1   $ matched to Nh_pb1
Nh_nb2  hs2  ho2   vss vss nmos_rvt  l=20n nfin=1   $ matched to Nh_nb1

* hold, hi = nor(hs2, hi_n) and hi_n = nor(hs1, hi)
Nh_pl1  hm1  hs2   vdd vdd pmos_rvt  l=20n nfin=1   $ 1 fin: static, one kit input to drive
Nh_pl2  hi   hi_n  hm1 vdd pmos_rvt  l=20n nfin=1   $ 1 fin: static
Nh_nl1  hi   hs2   vss vss nmos_rvt  l=20n nfin=1   $ 1 fin: static
Nh_nl2  hi   hi_n  vss vss nmos_rvt  l=20n nfin=1   $ 1 fin: static
Nh_pl3  hm2  hs1   vdd vdd pmos_rvt  l=20n nfin=1   $ 1 fin: static
Nh_pl4  hi_n hi    hm2 vdd pmos_rvt  l=20n nfin=1   $ 1 fin: static
Nh_nl3  hi_n hs1   vss vss nmos_rvt  l=20n nfin=1   $ 1 fin: static
Nh_nl4  hi_n hi    vss vss nmos_rvt  l=20n nfin=1   $ 1 fin: static

* ----------------------------------------------------------------------------
* Low comparator, lo = vctrl < vlo, a copy with the inputs exchanged
* ----------------------------------------------------------------------------

Nl_tail lt   ck    vss vss nmos_rvt  l=20n nfin=2   $ as Nh_tail
Nl_in1  ld1  vlo   lt  vss nmos_slvt l=20n nfin=8   $ as Nh_in1
Nl_in2  ld2  vctrl lt  vss nmos_slvt l=20n nfin=8   $ as Nh_in2
Nl_x1   lo1  lo2   ld1 vss nmos_rvt  l=20n nfin=2   $ as Nh_x1
Nl_x2   lo2  lo1   ld2 vss nmos_rvt  l=20n nfin=2   $ as Nh_x2
Nl_px1  lo1  lo2   vdd vdd pmos_rvt  l=20n nfin=2   $ as Nh_px1
Nl_px2  lo2  lo1   vdd vdd pmos_rvt  l=20n nfin=2   $ as Nh_px2
Nl_pr1  lo1  ck    vdd vdd pmos_rvt  l=20n nfin=1   $ as Nh_pr1
Nl_pr2  lo2  ck    vdd vdd pmos_rvt  l=20n nfin=1   $ as Nh_pr2

* state-free loads
Nl_pb1  ls1  lo1   vdd vdd pmos_rvt  l=20n nfin=1   $ as Nh_pb1
Nl_nb1  ls1  lo1   vss vss nmos_rvt  l=20n nfin=1   $ as Nh_nb1
Nl_pb2  ls2  lo2   vdd vdd pmos_rvt  l=20n nfin=1   $ as Nh_pb2
Nl_nb2  ls2  lo2   vss vss nmos_rvt  l=20n nfin=1   $ as Nh_nb2

* hold, lo = nor(ls2, lo_n) and lo_n = nor(ls1, lo)
Nl_pl1  lm1  ls2   vdd vdd pmos_rvt  l=20n nfin=1   $ as Nh_pl1
Nl_pl2  lo   lo_n  lm1 vdd pmos_rvt  l=20n nfin=1   $ as Nh_pl2
Nl_nl1  lo   ls2   vss vss nmos_rvt  l=20n nfin=1   $ as Nh_nl1
Nl_nl2  lo   lo_n  vss vss nmos_rvt  l=20n nfin=1   $ as Nh_nl2
Nl_pl3  lm2  ls1   vdd vdd pmos_rvt  l=20n nfin=1   $ as Nh_pl3
Nl_pl4  lo_n lo    lm2 vdd pmos_rvt  l=20n nfin=1   $ as Nh_pl4
Nl_nl3  lo_n ls1   vss vss nmos_rvt  l=20n nfin=1   $ as Nh_nl3
Nl_nl4  lo_n lo    vss vss nmos_rvt  l=20n nfin=1   $ as Nh_nl4

* ----------------------------------------------------------------------------
* Threshold decoupling
* ----------------------------------------------------------------------------
* vlo and vhi come from a high-impedance bias, so each gets 100 fF here to
* hold it against the kick of its input gate.

Chi vhi vss {100f*cfac}
Clo vlo vss {100f*cfac}

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwck    ck    vss {cwire}
Cwvctrl vctrl vss {cwire}
Cwvlo   vlo   vss {cwire}
Cwvhi   vhi   vss {cwire}
Cwht    ht    vss {cwire}
Cwhd1   hd1   vss {cwire}
Cwhd2   hd2   vss {cwire}
Cwho1   ho1   vss {cwire}
Cwho2   ho2   vss {cwire}
Cwhs1   hs1   vss {cwire}
Cwhs2   hs2   vss {cwire}
Cwhm1   hm1   vss {cwire}
Cwhm2   hm2   vss {cwire}
Cwhi    hi    vss {cwire}
Cwhi_n  hi_n  vss {cwire}
Cwlt    lt    vss {cwire}
Cwld1   ld1   vss {cwire}
Cwld2   ld2   vss {cwire}
Cwlo1   lo1   vss {cwire}
Cwlo2   lo2   vss {cwire}
Cwls1   ls1   vss {cwire}
Cwls2   ls2   vss {cwire}
Cwlm1   lm1   vss {cwire}
Cwlm2   lm2   vss {cwire}
Cwlo    lo    vss {cwire}
Cwlo_n  lo_n  vss {cwire}

.ends vctrl_monitor
