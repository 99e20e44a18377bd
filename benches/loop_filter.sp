* ----------------------------------------------------------------------------
* loop_filter.sp    Preset accuracy, drive and off leakage of the filter
* ----------------------------------------------------------------------------
* vmid comes from a bias instance, so the drivers see its real output
* resistance and the gate leakage of both amplifiers loads it. Filter lo
* starts at 0 V and filter hi at 0.7 V, preset rises at 10 ns through a kit
* buffer, and both nodes are read 0.2 us later. The drive is the peak
* current that each driver puts into its own node. Two more filters, held at
* 0.2 V and 0.5 V with preset low, give the off leakage.

* bias and preset
Xbias vdd 0 vdd vbn vbp vmid vlo vhi bias
Vdd   vdd 0 {vdd}
Vpin  pin 0 pulse(0 {vdd} 10n 20p 20p 1u 2u)
Xbuf  0 vdd pin preset HB1xp67_ASAP7_75t_R
Vpoff poff 0 0
Xboff 0 vdd poff presetoff HB1xp67_ASAP7_75t_R

* filters under preset
Xlo vdd 0 vlo_ctrl preset vmid loop_filter
Xhi vdd 0 vhi_ctrl preset vmid loop_filter

* filters for the off leakage
Xk2 vdd 0 vk2 presetoff vmid loop_filter
Xk5 vdd 0 vk5 presetoff vmid loop_filter
Vk2 vk2 0 0.2
Vk5 vk5 0 0.5

.ic v(vlo_ctrl)=0 v(xlo.c1)=0 v(vhi_ctrl)={vdd} v(xhi.c1)={vdd}

* The operating point under .ic fails at the fast corner without rshunt.
.options abstol=1e-10 chgtol=1e-16 rshunt=1e12

.control
set noaskquit
save all @c.xlo.c1[i] @c.xlo.c2[i] @r.xlo.r1[i] @c.xhi.c1[i] @c.xhi.c2[i] @r.xhi.r1[i]

* off leakage, preset low
op
let leak2 = abs(i(vk2))
let leak5 = abs(i(vk5))
let leak = leak2
if leak5 > leak
  let leak = leak5
end
let driver_leak_na = leak * 1e9
echo "driver_leak_na = $&driver_leak_na"

* preset from both ends
tran 5p 212n
let mid = v(vmid)
meas tran vlo_v find v(vlo_ctrl) at=210n
meas tran vlo_c find v(xlo.c1)   at=210n
meas tran vhi_v find v(vhi_ctrl) at=210n
meas tran vhi_c find v(xhi.c1)   at=210n
meas tran vmid_end find v(vmid) at=210n
let err_v = 1e3 * max(abs(vlo_v - vmid_end), abs(vhi_v - vmid_end))
let err_c = 1e3 * max(abs(vlo_c - vmid_end), abs(vhi_c - vmid_end))

* driver currents: vctrl feeds C2 and R1, c1 feeds C1 less what R1 brings
let ilo_v = abs(@c.xlo.c2[i] + @r.xlo.r1[i])
let ilo_c = abs(@c.xlo.c1[i] - @r.xlo.r1[i])
let ihi_v = abs(@c.xhi.c2[i] + @r.xhi.r1[i])
let ihi_c = abs(@c.xhi.c1[i] - @r.xhi.r1[i])
meas tran pk_lo_v max ilo_v from=10n to=210n
meas tran pk_lo_c max ilo_c from=10n to=210n
meas tran pk_hi_v max ihi_v from=10n to=210n
meas tran pk_hi_c max ihi_c from=10n to=210n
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
echo "vmid_v = $&vmid_end"
.endc

.end
