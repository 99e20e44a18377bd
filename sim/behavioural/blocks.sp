* ----------------------------------------------------------------------------
* blocks.sp    behavioural blocks of the ORPAL loop
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------

* The square model integrates its phase with the frequency at the end of each
* step, so the deck caps the step at 20 ps. Its edges land on breakpoints,
* which keeps the clock free of the bridge's time-step jitter.
.subckt vco vctrl ck fband=3.9e9 kv=0.3 vnom=0.35
aosc  vctrl wave vco_core
aedge [wave] [ck] vco_edge
.model vco_core square cntl_array=[0 0.7]
+      freq_array=[{fband*(1 - kv*vnom)} {fband*(1 + kv*(0.7 - vnom))}]
+      duty_cycle=0.5 out_low=-1 out_high=1 rise_time=0.1p fall_time=0.1p
.model vco_edge adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.ends

* ----------------------------------------------------------------------------
* Phase detector
* ----------------------------------------------------------------------------

* Reset delay of 40 ps from the later output (34 + 1 + 5 ps)
.subckt pfd ref fb rst up dn
ahigh  high pfd_high
aup    high ref null clear up null pfd_flop
adn    high fb  null clear dn null pfd_flop
aboth  [up dn]   both  pfd_and
aclear [both rst] clear pfd_or
.model pfd_high d_pullup
.model pfd_flop d_dff clk_delay=5p set_delay=5p reset_delay=5p ic=0
+      rise_delay=1p fall_delay=1p
.model pfd_and  d_and rise_delay=34p fall_delay=34p
.model pfd_or   d_or  rise_delay=1p  fall_delay=1p
.ends

* ----------------------------------------------------------------------------
* Unit cell
* ----------------------------------------------------------------------------

* sel = 0 follows path a, sel = 1 path b. Equal ramps keep the charge of a
* pulse equal to iu times its width.
.subckt cp_cell sel up_a dn_a up_b dn_b out iu=6.25u
aup    [sel up_b up_a] up cell_mux
adn    [sel dn_b dn_a] dn cell_mux
adrive [up dn] [vup vdn] cell_drive
gcell  0 out vup vdn {iu}
.model cell_mux   d_lut table_values="00011011" rise_delay=1p fall_delay=1p
.model cell_drive dac_bridge out_low=0 out_high=1 t_rise=2p t_fall=2p
.ends

* ----------------------------------------------------------------------------
* Loop filter
* ----------------------------------------------------------------------------

.subckt loop_filter vctrl r=3.5k c1=43p c2=3.3p
rzero vctrl mid {r}
c1    mid   0   {c1}
c2    vctrl 0   {c2}
.ends

* ----------------------------------------------------------------------------
* Select paths
* ----------------------------------------------------------------------------

.subckt select_direct ref
+       s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+       c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
a15 s15 c15 select_wire
a14 s14 c14 select_wire
a13 s13 c13 select_wire
a12 s12 c12 select_wire
a11 s11 c11 select_wire
a10 s10 c10 select_wire
a9  s9  c9  select_wire
a8  s8  c8  select_wire
a7  s7  c7  select_wire
a6  s6  c6  select_wire
a5  s5  c5  select_wire
a4  s4  c4  select_wire
a3  s3  c3  select_wire
a2  s2  c2  select_wire
a1  s1  c1  select_wire
a0  s0  c0  select_wire
.model select_wire d_buffer rise_delay=1p fall_delay=1p
.ends

* One more register on every select, on the reference's falling edge. The
* logic's outputs move 20 ps after that edge, so each flop takes the code of
* the cycle before.
.subckt select_delayed ref
+       s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+       c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
aclock ref clock select_inverter
a15 s15 clock null null c15 null select_flop
a14 s14 clock null null c14 null select_flop
a13 s13 clock null null c13 null select_flop
a12 s12 clock null null c12 null select_flop
a11 s11 clock null null c11 null select_flop
a10 s10 clock null null c10 null select_flop
a9  s9  clock null null c9  null select_flop
a8  s8  clock null null c8  null select_flop
a7  s7  clock null null c7  null select_flop
a6  s6  clock null null c6  null select_flop
a5  s5  clock null null c5  null select_flop
a4  s4  clock null null c4  null select_flop
a3  s3  clock null null c3  null select_flop
a2  s2  clock null null c2  null select_flop
a1  s1  clock null null c1  null select_flop
a0  s0  clock null null c0  null select_flop
.model select_inverter d_inverter rise_delay=1p fall_delay=1p
.model select_flop     d_dff clk_delay=5p set_delay=5p reset_delay=5p ic=0
+      rise_delay=1p fall_delay=1p
.ends
