* ----------------------------------------------------------------------------
* pfd_dac.sp    extended-range PFD/DAC with phase swapping
* ----------------------------------------------------------------------------

.subckt pfd_dac vdd vss ck div dly swap ref rst vbn vbp en
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ out pa pb

* Phase paths
Xmux    vdd vss div dly swap da db  swap_mux
Xretime vdd vss ck da db pa pb      retimer

* Phase detectors
Xpfd_a  vdd vss ref pa rst up_a dn_a pfd
Xpfd_b  vdd vss ref pb rst up_b dn_b pfd

* Unit cells
Xcell0  vdd vss vbn vbp en sel0  up_a dn_a up_b dn_b out cp_cell
Xcell1  vdd vss vbn vbp en sel1  up_a dn_a up_b dn_b out cp_cell
Xcell2  vdd vss vbn vbp en sel2  up_a dn_a up_b dn_b out cp_cell
Xcell3  vdd vss vbn vbp en sel3  up_a dn_a up_b dn_b out cp_cell
Xcell4  vdd vss vbn vbp en sel4  up_a dn_a up_b dn_b out cp_cell
Xcell5  vdd vss vbn vbp en sel5  up_a dn_a up_b dn_b out cp_cell
Xcell6  vdd vss vbn vbp en sel6  up_a dn_a up_b dn_b out cp_cell
Xcell7  vdd vss vbn vbp en sel7  up_a dn_a up_b dn_b out cp_cell
Xcell8  vdd vss vbn vbp en sel8  up_a dn_a up_b dn_b out cp_cell
Xcell9  vdd vss vbn vbp en sel9  up_a dn_a up_b dn_b out cp_cell
Xcell10 vdd vss vbn vbp en sel10 up_a dn_a up_b dn_b out cp_cell
Xcell11 vdd vss vbn vbp en sel11 up_a dn_a up_b dn_b out cp_cell
Xcell12 vdd vss vbn vbp en sel12 up_a dn_a up_b dn_b out cp_cell
Xcell13 vdd vss vbn vbp en sel13 up_a dn_a up_b dn_b out cp_cell
Xcell14 vdd vss vbn vbp en sel14 up_a dn_a up_b dn_b out cp_cell
Xcell15 vdd vss vbn vbp en sel15 up_a dn_a up_b dn_b out cp_cell

.ends pfd_dac
