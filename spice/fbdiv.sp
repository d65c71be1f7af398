* ============================================================================
* fbdiv.sp   Feedback divider chain, divide by 24, 28 or 32
* ============================================================================

.subckt fbdiv CKP CKN NSEL0 NSEL1 FB VCC VDD VSS
xhalf    CKP   CKN   HALFP    HALFN    VCC VSS       cml_div2
xquarter HALFP HALFN QUARTERP QUARTERN VCC VSS       cml_div2
xconvert QUARTERP QUARTERN CLOCK       VCC VDD VSS   cml2cmos
xcount   CLOCK NSEL0 NSEL1 FB          VDD VSS       tspc_div678
.ends fbdiv
