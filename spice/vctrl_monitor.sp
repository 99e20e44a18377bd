* ----------------------------------------------------------------------------
* vctrl_monitor.sp    clocked window comparators on vctrl
* ----------------------------------------------------------------------------

* Each comparator is a strong-arm latch whose outputs are equalized, not
* precharged, while ck is low, so one reset device serves both and the
* outputs rest somewhat under vdd. Two PMOS writers and a
* cross-coupled NMOS pair hold the decision for the whole cycle. The writers
* load both latch outputs alike in either state, which keeps offset and
* hysteresis off the trip points. While ck is low the high side of the hold
* floats, kept up by the leakage of its writer, whose gate rests under vdd.
*
* Each latch output carries 8 fF, which slows the regeneration time constant
* from about 2.5 ps to 8 to 13 ps, above the 5 ps steps of the loop runs. An
* implicit integrator that steps over a faster unstable mode misjudges its
* growth, so a decision within a fraction of a mV of a threshold, which
* regenerates late and from a small start, collapsed the time step at ff.

.subckt vctrl_monitor vdd vss ck vctrl vlo vhi hi lo

* ----------------------------------------------------------------------------
* High comparator, hi = vctrl > vhi
* ----------------------------------------------------------------------------

Nh_tail ht   ck    vss  vss nmos_rvt  l=20n nfin=4    $ 4 fins: decides early in the 2 ns high phase
Nh_in1  hd1  vctrl ht   vss nmos_slvt l=20n nfin=48   $ 48 fins: 2.9 mV offset sigma per device
Nh_in2  hd2  vhi   ht   vss nmos_slvt l=20n nfin=48   $ matched to Nh_in1
Nh_x1   ho1  ho2   hd1  vss nmos_rvt  l=40n nfin=16   $ 40 nm: slow regeneration, 3.6 mV input offset sigma
Nh_x2   ho2  ho1   hd2  vss nmos_rvt  l=40n nfin=16   $ matched to Nh_x1
Nh_px1  ho1  ho2   vdd  vdd pmos_slvt l=40n nfin=8    $ slvt: lifts the equalized outputs near vdd
Nh_px2  ho2  ho1   vdd  vdd pmos_slvt l=40n nfin=8    $ matched to Nh_px1
Nh_eq   ho1  ck    ho2  vdd pmos_rvt  l=20n nfin=4    $ 4 fins: clears the last decision in 2 ns
Ch_o1   ho1  vss {8f*cfac}                            $ 8 fF: regeneration slower than a 5 ps step
Ch_o2   ho2  vss {8f*cfac}                            $ matched to Ch_o1

Nh_w1   hi   ho1   vdd  vdd pmos_rvt  l=20n nfin=2    $ 2 fins: overrides Nh_k1, 0.6 ns into 8 fF at ss
Nh_w2   hi_n ho2   vdd  vdd pmos_rvt  l=20n nfin=2    $ matched to Nh_w1
Nh_k1   hi   hi_n  vss  vss nmos_rvt  l=20n nfin=1    $ 1 fin: weaker than the writer
Nh_k2   hi_n hi    vss  vss nmos_rvt  l=20n nfin=1    $ matched to Nh_k1
Ch_1    hi   vss {8f*cfac}
Ch_2    hi_n vss {8f*cfac}

* ----------------------------------------------------------------------------
* Low comparator, lo = vctrl < vlo, a copy with the inputs exchanged
* ----------------------------------------------------------------------------

Nl_tail lt   ck    vss  vss nmos_rvt  l=20n nfin=4    $ as Nh_tail
Nl_in1  ld1  vlo   lt   vss nmos_slvt l=20n nfin=48   $ as Nh_in1
Nl_in2  ld2  vctrl lt   vss nmos_slvt l=20n nfin=48   $ as Nh_in2
Nl_x1   lo1  lo2   ld1  vss nmos_rvt  l=40n nfin=16   $ as Nh_x1
Nl_x2   lo2  lo1   ld2  vss nmos_rvt  l=40n nfin=16   $ as Nh_x2
Nl_px1  lo1  lo2   vdd  vdd pmos_slvt l=40n nfin=8    $ as Nh_px1
Nl_px2  lo2  lo1   vdd  vdd pmos_slvt l=40n nfin=8    $ as Nh_px2
Nl_eq   lo1  ck    lo2  vdd pmos_rvt  l=20n nfin=4    $ as Nh_eq
Cl_o1   lo1  vss {8f*cfac}                            $ as Ch_o1
Cl_o2   lo2  vss {8f*cfac}                            $ as Ch_o2

Nl_w1   lo   lo1   vdd  vdd pmos_rvt  l=20n nfin=2    $ as Nh_w1
Nl_w2   lo_n lo2   vdd  vdd pmos_rvt  l=20n nfin=2    $ as Nh_w2
Nl_k1   lo   lo_n  vss  vss nmos_rvt  l=20n nfin=1    $ as Nh_k1
Nl_k2   lo_n lo    vss  vss nmos_rvt  l=20n nfin=1    $ as Nh_k2
Cl_1    lo   vss {8f*cfac}
Cl_2    lo_n vss {8f*cfac}

* ----------------------------------------------------------------------------
* Threshold decoupling
* ----------------------------------------------------------------------------
* Each input gate kicks its node at every decision. vctrl has the filter's
* 3.3 pF, so vlo and vhi get 500 fF here to keep their kick small enough
* that the trip points stay within 1 mV.

Chi vhi vss {500f*cfac}
Clo vlo vss {500f*cfac}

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
Cwhi    hi    vss {cwire}
Cwhi_n  hi_n  vss {cwire}
Cwlt    lt    vss {cwire}
Cwld1   ld1   vss {cwire}
Cwld2   ld2   vss {cwire}
Cwlo1   lo1   vss {cwire}
Cwlo2   lo2   vss {cwire}
Cwlo    lo    vss {cwire}
Cwlo_n  lo_n  vss {cwire}

.ends vctrl_monitor
