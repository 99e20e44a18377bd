* ----------------------------------------------------------------------------
* retimer.sp    matched retiming flop pair on one clock
* ----------------------------------------------------------------------------

* Each flop is a positive-edge true single-phase clock flop with an output
* inverter, so the rising edge of pa and pb that the PFDs use is two gate
* delays from ck. The threshold offsets of Nna4, Nna5 and Npa5 on that edge
* set the skew between the two paths, so these are wide. Stage 2 is sized
* with them, because y must still fall before q_n can dip when d is low, or
* pa glitches on every clock edge.

.subckt retimer vdd vss ck da db pa pb

* ----------------------------------------------------------------------------
* Flop a
* ----------------------------------------------------------------------------

Npa1 xa_s da   vdd  vdd pmos_rvt l=20n nfin=2      $ 2 fins: stage 1 drives the 10-fin evaluate gate
Npa2 xa   ck   xa_s vdd pmos_rvt l=20n nfin=2      $ 2 fins: clocked series device of stage 1
Nna1 xa   da   vss  vss nmos_rvt l=20n nfin=2      $ 2 fins: as Npa1
Npa3 ya   ck   vdd  vdd pmos_rvt l=20n nfin=2      $ 2 fins: precharges y in half a cycle
Nna2 ya   ck   ya_s vss nmos_rvt l=20n nfin=6      $ 6 fins: y falls before q_n can dip when d is low
Nna3 ya_s xa   vss  vss nmos_rvt l=20n nfin=10     $ 10 fins: as Nna2, wider on the static side to spare the clock
Npa4 qa_n ya   vdd  vdd pmos_rvt l=20n nfin=4      $ 4 fins: q_n rise when d is low, off the timed edge
Nna4 qa_n ck   qa_s vss nmos_rvt l=20n nfin=8      $ 8 fins: its threshold sets the rising clock to Q, 7 mV sigma
Nna5 qa_s ya   vss  vss nmos_rvt l=20n nfin=8      $ 8 fins: stacked with the clocked device, matched to it
Npa5 pa   qa_n vdd  vdd pmos_rvt l=20n nfin=16     $ 16 fins: fast pa edge, so PFD input offsets move it little
Nna6 pa   qa_n vss  vss nmos_rvt l=20n nfin=8      $ 8 fins: keeps the output threshold low, so q_n dips stay off pa

* ----------------------------------------------------------------------------
* Flop b, a copy of flop a
* ----------------------------------------------------------------------------

Npb1 xb_s db   vdd  vdd pmos_rvt l=20n nfin=2      $ as Npa1
Npb2 xb   ck   xb_s vdd pmos_rvt l=20n nfin=2      $ as Npa2
Nnb1 xb   db   vss  vss nmos_rvt l=20n nfin=2      $ as Nna1
Npb3 yb   ck   vdd  vdd pmos_rvt l=20n nfin=2      $ as Npa3
Nnb2 yb   ck   yb_s vss nmos_rvt l=20n nfin=6      $ as Nna2
Nnb3 yb_s xb   vss  vss nmos_rvt l=20n nfin=10     $ as Nna3
Npb4 qb_n yb   vdd  vdd pmos_rvt l=20n nfin=4      $ as Npa4
Nnb4 qb_n ck   qb_s vss nmos_rvt l=20n nfin=8      $ as Nna4
Nnb5 qb_s yb   vss  vss nmos_rvt l=20n nfin=8      $ as Nna5
Npb5 pb   qb_n vdd  vdd pmos_rvt l=20n nfin=16     $ as Npa5
Nnb6 pb   qb_n vss  vss nmos_rvt l=20n nfin=8      $ as Nna6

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
