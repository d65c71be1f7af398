* ============================================================================
* detector.sp   Detector, pumps and ring bias at the lock point
* ============================================================================

* Slight damping, the node shunt and the operating point's start as in the
* dead-zone bench
.option method=trap xmu=0.49 rshunt=1e12 noopiter

* supplies; the bench's own drivers sit on vddb, off the IP's power
vcc  vcc  0 {vcc}
vdd  vdd  0 {vdd}
vddb vddb 0 {vdd}

* reference and feedback through pad drivers; the bench moves FB's delay
vref   ref_src 0 pulse(0 {vdd} {ref_delay} {ref_edge} {ref_edge} {ref_width} {ref_period})
vfb    fb_src  0 pulse(0 {vdd} {ref_delay + fb_offset} {ref_edge} {ref_edge} {ref_width} {ref_period})
rref   ref_src ref_in 200
rfb    fb_src  fb_in  200
xrefin ref ref_in vddb 0 sg13g2_buf_4
xfbin  fb  fb_in  vddb 0 sg13g2_buf_4

* Release as the sequencer does it after the search: the preset switches are
* already open, and the flops leave reset before the first compared edge.
venable enable_src 0 pwl(0 0 {t_enable} 0 {t_enable + enable_edge} {vdd})
renable enable_src enable 1k
vpreset preset 0 0

* locked band and the nominal pump trim, at VCC levels
vband0 b0 0 {band0 * vcc}
vband1 b1 0 {band1 * vcc}
vband2 b2 0 {band2 * vcc}
vband3 b3 0 {band3 * vcc}
vtrim  t2 0 {vcc}

* detector, pumps and the ring bias that loads them
xpfd  ref fb enable up upb dn dnb vdd 0 ipfd
xpump up upb dn dnb ibm iba 0 0 t2 vctrl vz vmid preset vcc vdd 0 pump_core
xbias vctrl vz b0 b1 b2 b3 vpl vbt vmid ibm iba vcc 0 vco_bias

* The three stages load VPL and VBT as in the ring, each held at its balanced
* point by its own output. A meter in each ground lead reads its tail.
xstage1 s1p s1p s1p s1n vpl vbt vcc s1e vco_stage
xstage2 s2p s2p s2p s2n vpl vbt vcc s2e vco_stage
xstage3 s3p s3p s3p s3n vpl vbt vcc s3e vco_stage
vtail1  s1e 0 0
vtail2  s2e 0 0
vtail3  s3e 0 0

* The filter starts at the lock point; from zero the bias reference's
* operating point does not converge with the pumps attached.
.ic v(vctrl)={vctrl0} v(vz)={vz0}

* The bench drives the run through ngspice's pipe mode, pausing it at each
* cycle boundary to read the charge and move FB.
.save v(ref) v(fb) v(enable) v(up) v(dn) v(vctrl) v(vz) i(vtail1) i(vtail2) i(vtail3)
.tran 5p {t_stop} 0 {max_step}
