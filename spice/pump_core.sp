* ============================================================================
* pump_core.sp   Charge pumps and loop filter of surlock
* ============================================================================

.subckt pump_core UP UPB DN DNB IBM IBA T0 T1 T2 VCTRL VZ VMID PRESET VCC VDD VSS

* integral path into C1
xmain UP UPB DN DNB IBM T0 T1 T2 VCTRL VCC VDD VSS cp

* proportional path into VZ
xaux  UP UPB DN DNB IBA T0 T1 T2 VZ    VCC VDD VSS cp

* filter and preset
xfilt VCTRL VZ VMID PRESET VCC VSS loop_filter

.ends pump_core
