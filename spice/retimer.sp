* ----------------------------------------------------------------------------
* retimer.sp    matched retiming flop pair on one clock
* ----------------------------------------------------------------------------

* Each flop is a positive-edge true single-phase clock flop with an output
* inverter, so the rising edge of pa and pb that the PFDs use is two gate
* delays from ck.

.subckt retimer vdd vss ck da db pa pb

* ----------------------------------------------------------------------------
* Flop a
* ----------------------------------------------------------------------------

Npa1 xa_s da   vdd  vdd pmos_rvt l=20n nfin=1      $ 1 fin: stage 1 has a whole half cycle
Npa2 xa   ck   xa_s vdd pmos_rvt l=20n nfin=1      $ 1 fin: clocked series device of stage 1
Nna1 xa   da   vss  vss nmos_rvt l=20n nfin=1      $ 1 fin: stage 1 has a whole half cycle
Npa3 ya   ck   vdd  vdd pmos_rvt l=20n nfin=1      $ 1 fin: precharge within half a cycle
Nna2 ya   ck   ya_s vss nmos_rvt l=20n nfin=2      $ 2 fins: fast evaluation of y
Nna3 ya_s xa   vss  vss nmos_rvt l=20n nfin=2      $ 2 fins: fast evaluation of y
Npa4 qa_n ya   vdd  vdd pmos_rvt l=20n nfin=2      $ 2 fins: q_n rise when d is low
Nna4 qa_n ck   qa_s vss nmos_rvt l=20n nfin=2      $ 2 fins: q_n fall sets the rising clock to Q
Nna5 qa_s ya   vss  vss nmos_rvt l=20n nfin=2      $ 2 fins: stacked with the clocked device
Npa5 pa   qa_n vdd  vdd pmos_rvt l=20n nfin=2      $ 2 fins: drives a PFD input and the tap
Nna6 pa   qa_n vss  vss nmos_rvt l=20n nfin=2      $ 2 fins: matched to the output PMOS

* ----------------------------------------------------------------------------
* Flop b, a copy of flop a
* ----------------------------------------------------------------------------

Npb1 xb_s db   vdd  vdd pmos_rvt l=20n nfin=1      $ as Npa1
Npb2 xb   ck   xb_s vdd pmos_rvt l=20n nfin=1      $ as Npa2
Nnb1 xb   db   vss  vss nmos_rvt l=20n nfin=1      $ as Nna1
Npb3 yb   ck   vdd  vdd pmos_rvt l=20n nfin=1      $ as Npa3
Nnb2 yb   ck   yb_s vss nmos_rvt l=20n nfin=2      $ as Nna2
Nnb3 yb_s xb   vss  vss nmos_rvt l=20n nfin=2      $ as Nna3
Npb4 qb_n yb   vdd  vdd pmos_rvt l=20n nfin=2      $ as Npa4
Nnb4 qb_n ck   qb_s vss nmos_rvt l=20n nfin=2      $ as Nna4
Nnb5 qb_s yb   vss  vss nmos_rvt l=20n nfin=2      $ as Nna5
Npb5 pb   qb_n vdd  vdd pmos_rvt l=20n nfin=2      $ as Npa5
Nnb6 pb   qb_n vss  vss nmos_rvt l=20n nfin=2      $ as Nna6

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwck   ck   vss {cwire}
Cwda   da   vss {cwire}
Cwdb   db   vss {cwire}
Cwxa_s xa_s vss {cwire}
Cwxa   xa   vss {cwire}
Cwya   ya   vss {cwire}
Cwya_s ya_s vss {cwire}
Cwqa_n qa_n vss {cwire}
Cwqa_s qa_s vss {cwire}
Cwpa   pa   vss {cwire}
Cwxb_s xb_s vss {cwire}
Cwxb   xb   vss {cwire}
Cwyb   yb   vss {cwire}
Cwyb_s yb_s vss {cwire}
Cwqb_n qb_n vss {cwire}
Cwqb_s qb_s vss {cwire}
Cwpb   pb   vss {cwire}

.ends retimer
