ORPAL behavioural loop, one more reference cycle on the selects

* ----------------------------------------------------------------------------
* loop_latency_plus.sp    loop with the selects one cycle late
* ----------------------------------------------------------------------------

.include run.inc
.include blocks.sp
.include loop_core.sp

xselect ref sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4
+       sel3 sel2 sel1 sel0
+       cell_sel15 cell_sel14 cell_sel13 cell_sel12 cell_sel11 cell_sel10
+       cell_sel9 cell_sel8 cell_sel7 cell_sel6 cell_sel5 cell_sel4 cell_sel3
+       cell_sel2 cell_sel1 cell_sel0 select_delayed

.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tmax uic
wrdata loop.dat v(ck_v) v(ref_v) v(pa_v) v(pb_v) v(div_v) v(dly_v) v(swap_v) v(vctrl) v(xfilter.mid)
echo "loop run complete"
quit
.endc

.end
