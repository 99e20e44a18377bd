* ----------------------------------------------------------------------------
* loop_filter.sp    Preset accuracy, drive and off leakage of the filter
* ----------------------------------------------------------------------------
* Each filter under preset has its own bias instance, as in the core, so its
* drivers see the real vmid output resistance and gate leakage. The supply
* ramps from zero in 50 ps and the biases start up by themselves. vmid sees
* the string's lower 59 kOhm and 4 pF, about 0.24 us at tt, so preset rises
* through a kit buffer only at 2.2 us, and both nodes are read 0.2 us later.
* At ss vmid then moves by under 0.1 mV up to 3 us, and the preset error by
* under 0.01 mV. The drive is the peak current that each driver puts into its
* own node. Two more filters on a third bias, held at 0.2 V and 0.5 V with
* preset low, give the off leakage just before preset.

* biases and preset
Xbias_lo vdd 0 vdd vbn_lo vbp_lo vmid_lo vlo_lo vhi_lo bias
Xbias_hi vdd 0 vdd vbn_hi vbp_hi vmid_hi vlo_hi vhi_hi bias
Xbias_k  vdd 0 vdd vbn_k  vbp_k  vmid_k  vlo_k  vhi_k  bias
Vdd   vdd 0 dc {vdd} pwl(0 0 50p {vdd})
Vpin  pin 0 pulse(0 {vdd} 2.2u 20p 20p 1u 4u)
Xbuf  0 vdd pin preset HB1xp67_ASAP7_75t_R
Vpoff poff 0 0
Xboff 0 vdd poff presetoff HB1xp67_ASAP7_75t_R

* filters under preset
Xlo vdd 0 vlo_ctrl preset vmid_lo loop_filter
Xhi vdd 0 vhi_ctrl preset vmid_hi loop_filter

* filters for the off leakage
Xk2 vdd 0 vk2 presetoff vmid_k loop_filter
Xk5 vdd 0 vk5 presetoff vmid_k loop_filter
Vk2 vk2 0 0.2
Vk5 vk5 0 0.5

.ic v(vlo_ctrl)=0 v(xlo.c1)=0 v(vhi_ctrl)={vdd} v(xhi.c1)={vdd}
.ic v(xk2.c1)=0.2 v(xk5.c1)=0.5

* The operating point of the bias fails at ff and -40 C, so the run starts
* from zero with uic.
.options abstol=1e-10 chgtol=1e-16

.control
set noaskquit
save all @c.xlo.c1[i] @c.xlo.c2[i] @r.xlo.r1[i] @c.xhi.c1[i] @c.xhi.c2[i] @r.xhi.r1[i]

tran 20p 2.402u 0 200p uic

* off leakage, preset low
meas tran leak2 avg i(vk2) from=2.1u to=2.19u
meas tran leak5 avg i(vk5) from=2.1u to=2.19u
let leak = abs(leak2)
if abs(leak5) > leak
  let leak = abs(leak5)
end
let driver_leak_na = leak * 1e9
echo "driver_leak_na = $&driver_leak_na"

* preset from both ends
meas tran vlo_v find v(vlo_ctrl) at=2.4u
meas tran vlo_c find v(xlo.c1)   at=2.4u
meas tran vhi_v find v(vhi_ctrl) at=2.4u
meas tran vhi_c find v(xhi.c1)   at=2.4u
meas tran mid_lo find v(vmid_lo) at=2.4u
meas tran mid_hi find v(vmid_hi) at=2.4u
let err_v = 1e3 * max(abs(vlo_v - mid_lo), abs(vhi_v - mid_hi))
let err_c = 1e3 * max(abs(vlo_c - mid_lo), abs(vhi_c - mid_hi))

* driver currents: vctrl feeds C2 and R1, c1 feeds C1 less what R1 brings
let ilo_v = abs(@c.xlo.c2[i] + @r.xlo.r1[i])
let ilo_c = abs(@c.xlo.c1[i] - @r.xlo.r1[i])
let ihi_v = abs(@c.xhi.c2[i] + @r.xhi.r1[i])
let ihi_c = abs(@c.xhi.c1[i] - @r.xhi.r1[i])
meas tran pk_lo_v max ilo_v from=2.2u to=2.4u
meas tran pk_lo_c max ilo_c from=2.2u to=2.4u
meas tran pk_hi_v max ihi_v from=2.2u to=2.4u
meas tran pk_hi_c max ihi_c from=2.2u to=2.4u
let drive = pk_lo_v
if pk_lo_c < drive
  let drive = pk_lo_c
end
if pk_hi_v < drive
  let drive = pk_hi_v
end
if pk_hi_c < drive
  let drive = pk_hi_c
end
let preset_drive_ma = drive * 1e3
let preset_pullup_ma = 1e3 * min(pk_lo_v, pk_lo_c)
let preset_pulldown_ma = 1e3 * min(pk_hi_v, pk_hi_c)

echo "preset_error_mv_vctrl = $&err_v"
echo "preset_error_mv_c1 = $&err_c"
echo "preset_drive_ma = $&preset_drive_ma"
echo "preset_pullup_ma = $&preset_pullup_ma"
echo "preset_pulldown_ma = $&preset_pulldown_ma"
echo "vmid_v = $&mid_lo"
.endc

.end
