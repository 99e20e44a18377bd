* ----------------------------------------------------------------------------
* pfd_dac.sp    extended-range PFD/DAC with phase swapping
* ----------------------------------------------------------------------------

.subckt pfd_dac vdd vss ck div dly swap ref rst vbn vbp en
+ sel_n15 sel_n14 sel_n13 sel_n12 sel_n11 sel_n10 sel_n9 sel_n8 sel_n7 sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0
+ out pa pb

* Phase paths
Xmux    vdd vss div dly swap da db  swap_mux
Xretime vdd vss ck da db pa pb      retimer

* Phase detectors
Xpfd_a  vdd vss ref pa rst up_a dn_a pfd
Xpfd_b  vdd vss ref pb rst up_b dn_b pfd

* Unit cells
* Each select arrives inverted (sel_n, from a kit inverter), so a cell's a
* inputs take the late detector (PFD b) and its b inputs the early one: a
* logic select of 1 still puts the cell on the late path.
Xcell0  vdd vss vbn vbp en sel_n0  up_b dn_b up_a dn_a out cp_cell
Xcell1  vdd vss vbn vbp en sel_n1  up_b dn_b up_a dn_a out cp_cell
Xcell2  vdd vss vbn vbp en sel_n2  up_b dn_b up_a dn_a out cp_cell
Xcell3  vdd vss vbn vbp en sel_n3  up_b dn_b up_a dn_a out cp_cell
Xcell4  vdd vss vbn vbp en sel_n4  up_b dn_b up_a dn_a out cp_cell
Xcell5  vdd vss vbn vbp en sel_n5  up_b dn_b up_a dn_a out cp_cell
Xcell6  vdd vss vbn vbp en sel_n6  up_b dn_b up_a dn_a out cp_cell
Xcell7  vdd vss vbn vbp en sel_n7  up_b dn_b up_a dn_a out cp_cell
Xcell8  vdd vss vbn vbp en sel_n8  up_b dn_b up_a dn_a out cp_cell
Xcell9  vdd vss vbn vbp en sel_n9  up_b dn_b up_a dn_a out cp_cell
Xcell10 vdd vss vbn vbp en sel_n10 up_b dn_b up_a dn_a out cp_cell
Xcell11 vdd vss vbn vbp en sel_n11 up_b dn_b up_a dn_a out cp_cell
Xcell12 vdd vss vbn vbp en sel_n12 up_b dn_b up_a dn_a out cp_cell
Xcell13 vdd vss vbn vbp en sel_n13 up_b dn_b up_a dn_a out cp_cell
Xcell14 vdd vss vbn vbp en sel_n14 up_b dn_b up_a dn_a out cp_cell
Xcell15 vdd vss vbn vbp en sel_n15 up_b dn_b up_a dn_a out cp_cell

.ends pfd_dac
