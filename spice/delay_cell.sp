* ----------------------------------------------------------------------------
* delay_cell.sp    Two-flop delay of div by two ck cycles
* ----------------------------------------------------------------------------

.subckt delay_cell vdd vss ck div dly

* ----------------------------------------------------------------------------
* First flop
* ----------------------------------------------------------------------------
* Both flops are the divider's output flop with a one-input stage 1: a TSPC
* flop with an inverting output and an inverter after it, sized as there.
* 2-fin stage-1 PMOS pair against one 1-fin NMOS
NP11 a1  div vdd vdd pmos_rvt l=20n nfin=2
NP12 x1  ck  a1  vdd pmos_rvt l=20n nfin=2
NN11 x1  div vss vss nmos_rvt l=20n nfin=1
* 1-fin precharge, 2-fin series evaluate
NP13 y1  ck  vdd vdd pmos_rvt l=20n nfin=1
NN12 y1  x1  b1  vss nmos_rvt l=20n nfin=2
NN13 b1  ck  vss vss nmos_rvt l=20n nfin=2
* 2-fin output stage and inverter, as in the divider
NP14 q1n y1  vdd vdd pmos_rvt l=20n nfin=2
NN14 q1n ck  c1  vss nmos_rvt l=20n nfin=2
NN15 c1  y1  vss vss nmos_rvt l=20n nfin=2
NP15 q1  q1n vdd vdd pmos_rvt l=20n nfin=2
NN16 q1  q1n vss vss nmos_rvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Second flop
* ----------------------------------------------------------------------------
* sizes as the first flop
NP21 a2  q1  vdd vdd pmos_rvt l=20n nfin=2
NP22 x2  ck  a2  vdd pmos_rvt l=20n nfin=2
NN21 x2  q1  vss vss nmos_rvt l=20n nfin=1
NP23 y2  ck  vdd vdd pmos_rvt l=20n nfin=1
NN22 y2  x2  b2  vss nmos_rvt l=20n nfin=2
NN23 b2  ck  vss vss nmos_rvt l=20n nfin=2
NP24 q2n y2  vdd vdd pmos_rvt l=20n nfin=2
NN24 q2n ck  c2  vss nmos_rvt l=20n nfin=2
NN25 c2  y2  vss vss nmos_rvt l=20n nfin=2
NP25 dly q2n vdd vdd pmos_rvt l=20n nfin=2
NN26 dly q2n vss vss nmos_rvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Load balance
* ----------------------------------------------------------------------------
* div also carries this cell's input (about 0.16 fF of gates) and one more wire
* load, so dly gets the same to keep it exactly two cycles behind div.
Cbalance dly vss {cwire+0.16f*cfac}

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cwck  ck  vss {cwire}
Cwdiv div vss {cwire}
Cwdly dly vss {cwire}
Cwa1  a1  vss {cwire}
Cwx1  x1  vss {cwire}
Cwy1  y1  vss {cwire}
Cwb1  b1  vss {cwire}
Cwq1n q1n vss {cwire}
Cwc1  c1  vss {cwire}
Cwq1  q1  vss {cwire}
Cwa2  a2  vss {cwire}
Cwx2  x2  vss {cwire}
Cwy2  y2  vss {cwire}
Cwb2  b2  vss {cwire}
Cwq2n q2n vss {cwire}
Cwc2  c2  vss {cwire}

.ends delay_cell
