* ----------------------------------------------------------------------------
* pfd_dac.sp    extended-range PFD/DAC with phase swapping
* ----------------------------------------------------------------------------

.subckt pfd_dac vdd vss ck div dly swap ref rst vbn vbp en
+ sel_n15 sel_n14 sel_n13 sel_n12 sel_n11 sel_n10 sel_n9 sel_n8 sel_n7 sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0
+ lsel15 lsel14 lsel13 lsel12 lsel11 lsel10 lsel9 lsel8 lsel7 lsel6 lsel5 lsel4 lsel3 lsel2 lsel1 lsel0
+ out pa pb

* Phase paths
Xmux    vdd vss div dly swap da db  swap_mux
Xretime vdd vss ck da db pa pb      retimer

* Phase detectors
Xpfd_a  vdd vss ref pa rst up_a dn_a pfd
Xpfd_b  vdd vss ref pb rst up_b dn_b pfd

* ----------------------------------------------------------------------------
* Pump node
* ----------------------------------------------------------------------------
* Every cell's o sits within a few mV of out, so the cells share one node,
* one enable switch and one level shifter a direction. The shifters drive
* the sixteen NUD or NDD gates, and the cells on one path kick gu and gd
* when their dumps switch, while the other path's cells are parked on them.
* Each shifter therefore runs 1.4 uA a cell, four times what a cell's own
* follower ran, so the kick has settled before the other path's pulse.

NE  o    en   out  vss nmos_slvt l=20n  nfin=1536 $ static gate, wide for a 7 mV drop at 0.5 V with every cell on
NG  vdd  o    gu   vss nmos_slvt l=20n  nfin=64   $ four fins a cell, near NUD's current density
NGB gu   vbn  gs   vss nmos_rvt  l=160n nfin=1600 $ 1.4 uA a cell, a copy of NN1 and RN
RGB gs   vss  {1.6875k*rfac}                    $ RN scaled by 450/1600 fins
NH  vss  o    gd   vdd pmos_slvt l=20n  nfin=64   $ as NG
NHB gd   vbp  hs   vdd pmos_rvt  l=160n nfin=1600 $ as NGB
RHB vdd  hs   {1.6875k*rfac}                    $ as RGB
Cwgs gs  vss  {cwire}
Cwhs hs  vss  {cwire}

* ----------------------------------------------------------------------------
* Unit cells
* ----------------------------------------------------------------------------
* Each select arrives in both polarities, sel_n from a kit inverter and lsel
* straight from the logic's output cell. sel_n drives a cell's sel, so its
* a inputs take the late detector (PFD b) and its b inputs the early one: a
* logic select of 1 still puts the cell on the late path. The select is
* static while the detectors pulse, so the inverter's delay between the two
* polarities does not matter.

Xcell0  vdd vss vbn vbp sel_n0  lsel0  gu gd up_b dn_b up_a dn_a o cp_cell
Xcell1  vdd vss vbn vbp sel_n1  lsel1  gu gd up_b dn_b up_a dn_a o cp_cell
Xcell2  vdd vss vbn vbp sel_n2  lsel2  gu gd up_b dn_b up_a dn_a o cp_cell
Xcell3  vdd vss vbn vbp sel_n3  lsel3  gu gd up_b dn_b up_a dn_a o cp_cell
Xcell4  vdd vss vbn vbp sel_n4  lsel4  gu gd up_b dn_b up_a dn_a o cp_cell
Xcell5  vdd vss vbn vbp sel_n5  lsel5  gu gd up_b dn_b up_a dn_a o cp_cell
Xcell6  vdd vss vbn vbp sel_n6  lsel6  gu gd up_b dn_b up_a dn_a o cp_cell
Xcell7  vdd vss vbn vbp sel_n7  lsel7  gu gd up_b dn_b up_a dn_a o cp_cell
Xcell8  vdd vss vbn vbp sel_n8  lsel8  gu gd up_b dn_b up_a dn_a o cp_cell
Xcell9  vdd vss vbn vbp sel_n9  lsel9  gu gd up_b dn_b up_a dn_a o cp_cell
Xcell10 vdd vss vbn vbp sel_n10 lsel10 gu gd up_b dn_b up_a dn_a o cp_cell
Xcell11 vdd vss vbn vbp sel_n11 lsel11 gu gd up_b dn_b up_a dn_a o cp_cell
Xcell12 vdd vss vbn vbp sel_n12 lsel12 gu gd up_b dn_b up_a dn_a o cp_cell
Xcell13 vdd vss vbn vbp sel_n13 lsel13 gu gd up_b dn_b up_a dn_a o cp_cell
Xcell14 vdd vss vbn vbp sel_n14 lsel14 gu gd up_b dn_b up_a dn_a o cp_cell
Xcell15 vdd vss vbn vbp sel_n15 lsel15 gu gd up_b dn_b up_a dn_a o cp_cell

.ends pfd_dac
