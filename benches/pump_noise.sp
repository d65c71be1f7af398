* ============================================================================
* pump_noise.sp   Current noise of both pumps into VCTRL and VZ
* ============================================================================

* Slight damping and a 1 TOhm node shunt, as in the pump bench. The
* operating point skips the first plain iteration, which does not converge
* here, and starts with gmin stepping.
.option method=trap xmu=0.49 rshunt=1e12 noopiter

vcc  vcc  0 {vcc}
vdd  vdd  0 {vdd}

* ----------------------------------------------------------------------------
* Ring bias feeding both pumps
* ----------------------------------------------------------------------------

vband0 b0 0 {bit0 * vcc}
vband1 b1 0 {bit1 * vcc}
vband2 b2 0 {bit2 * vcc}
vband3 b3 0 {bit3 * vcc}

xbias vctrl vz b0 b1 b2 b3 vpl vbt vmid ibm iba vcc 0 vco_bias

* The stages sit at their balanced point with both inputs on their own
* output, as in the dead-zone bench.
xstage1 s1p s1p s1p s1n vpl vbt vcc 0 vco_stage
xstage2 s2p s2p s2p s2n vpl vbt vcc 0 vco_stage
xstage3 s3p s3p s3p s3n vpl vbt vcc 0 vco_stage

* ----------------------------------------------------------------------------
* Pumps at the lock point
* ----------------------------------------------------------------------------

* Static UP and DN through their drivers' resistance. The resistors are
* noiseless, since the PFD's own output noise is counted with the PFD.
vup   up_src  0 0
vupb  upb_src 0 {vdd}
vdn   dn_src  0 0
vdnb  dnb_src 0 {vdd}
rup   up_src  up  1k noisy=0
rupb  upb_src upb 1k noisy=0
rdn   dn_src  dn  1k noisy=0
rdnb  dnb_src dnb 1k noisy=0

* nominal trim code 4 and the preset open
vt2   t2 0 {vcc}
vpr   preset 0 0

xpump up upb dn dnb ibm iba 0 0 t2 vctrl vz vmid preset vcc vdd 0 pump_core

* VCTRL sits at its lock value and VZ at VMID, where the aux pump leaves it
* at lock. The current noise into each node flows in its holding source,
* and a noiseless current-controlled source turns it into a voltage
* (1 V per A) that .noise can take as its output.
vhc   vctrl 0 dc {lock_vctrl} ac 1
vhz   vz    0 dc {(vcc - 0.1) / 2} ac 1
hmain main_probe 0 vhc 1
haux  aux_probe  0 vhz 1
