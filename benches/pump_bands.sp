* ============================================================================
* pump_bands.sp   Pump currents by band and the filter's values
* ============================================================================

* Slight damping and a 1 TOhm node shunt, as in the pump bench
.option method=trap xmu=0.49 rshunt=1e12

vcc  vcc  0 {vcc}
vdd  vdd  0 {vdd}

* ----------------------------------------------------------------------------
* Ring bias feeding both pumps
* ----------------------------------------------------------------------------

vband0 b0 0 0
vband1 b1 0 0
vband2 b2 0 0
vband3 b3 0 0

xbias vctrl vz b0 b1 b2 b3 vpl vbt vmid ibm_s iba_s vcc 0 vco_bias
vibm  ibm ibm_s 0
viba  iba iba_s 0

* The stages sit at their balanced point with both inputs on their own
* output, as in the dead-zone bench.
xstage1 s1p s1p s1p s1n vpl vbt vcc 0 vco_stage
xstage2 s2p s2p s2p s2n vpl vbt vcc 0 vco_stage
xstage3 s3p s3p s3p s3n vpl vbt vcc 0 vco_stage

* ----------------------------------------------------------------------------
* Pumps held at VMID
* ----------------------------------------------------------------------------

* static UP and DN through their drivers' resistance
vup   up_src  0 0
vupb  upb_src 0 {vdd}
vdn   dn_src  0 0
vdnb  dnb_src 0 {vdd}
rup   up_src  up  1k
rupb  upb_src upb 1k
rdn   dn_src  dn  1k
rdnb  dnb_src dnb 1k

* nominal trim code 4 and the preset open
vt2   t2 0 {vcc}
vpr   preset 0 0

xpump up upb dn dnb ibm iba 0 0 t2 vctrl vz vmid preset vcc vdd 0 pump_core

* VCTRL and VZ are held by sources, so the pump currents are read from them.
vhc   vctrl 0 {(vcc - 0.1) / 2}
vhz   vz    0 {(vcc - 0.1) / 2}

* ----------------------------------------------------------------------------
* Filter alone
* ----------------------------------------------------------------------------

* C1 is read on FCTRL and C2 with Rz on FZ, each against its own return.
xfilter fctrl fz fmid 0 vcc 0 loop_filter
vfc   fctrl 0 dc 0 ac 1
vfz   fz    0 dc 1 ac 1
vfm   fmid  0 0
