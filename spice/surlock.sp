* ============================================================================
* surlock.sp   Analog top level of the clock PLL
* ============================================================================

.include vco_ring.sp
.include fbdiv.sp
.include pump_core.sp

.subckt surlock REF ENABLE PRESET BAND0 BAND1 BAND2 BAND3 NSEL0 NSEL1 TRIM0 TRIM1 TRIM2
+ OUTP OUTN FB VCC VDD VSS

* static controls to VCC levels
xband0  BAND0  B0      VDD VCC VSS lvlshift
xband1  BAND1  B1      VDD VCC VSS lvlshift
xband2  BAND2  B2      VDD VCC VSS lvlshift
xband3  BAND3  B3      VDD VCC VSS lvlshift
xtrim0  TRIM0  T0      VDD VCC VSS lvlshift
xtrim1  TRIM1  T1      VDD VCC VSS lvlshift
xtrim2  TRIM2  T2      VDD VCC VSS lvlshift
xpreset PRESET PRESETH VDD VCC VSS lvlshift

* oscillator and output
xring VCTRL VZ B0 B1 B2 B3 RINGP RINGN VMID IBM IBA VCC VSS vco_ring
xout  RINGP RINGN OUTP OUTN VCC VSS outbuf

* feedback, detector and pumps
xdiv  RINGP RINGN NSEL0 NSEL1 FB VCC VDD VSS fbdiv
xpfd  REF FB ENABLE UP UPB DN DNB VDD VSS ipfd
xpump UP UPB DN DNB IBM IBA T0 T1 T2 VCTRL VZ VMID PRESETH VCC VDD VSS pump_core
.ends surlock
