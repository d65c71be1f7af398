* ============================================================================
* detector.sp   Detector, pumps and ring at the lock point
* ============================================================================

* Slight damping, the node shunt and the operating point's start as in the
* dead-zone deck. KLU found the operating points faster, but lost the first
* one at ss, so the deck keeps the default solver.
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

* band and the nominal pump trim, at VCC levels
vband0 b0 0 {band0 * vcc}
vband1 b1 0 {band1 * vcc}
vband2 b2 0 {band2 * vcc}
vband3 b3 0 {band3 * vcc}
vtrim  t2 0 {vcc}

* detector, pumps and the ring bias
xpfd  ref fb enable up upb dn dnb vdd 0 ipfd
xpump up upb dn dnb ibm iba 0 0 t2 vctrl vz vmid preset vcc vdd 0 pump_core
xbias vctrl vz b0 b1 b2 b3 vpl vbt vmid ibm iba vcc 0 vco_bias

* The ring on that bias, crossed at the first stage as in vco_ring, with a
* meter in each stage's ground lead. One draw of the bias and stages then
* serves the ring runs and the detector's cycles of a mismatch sample.
xstage1 ringn ringp ring1p ring1n vpl vbt vcc s1e vco_stage
xstage2 ring1p ring1n ring2p ring2n vpl vbt vcc s2e vco_stage
xstage3 ring2p ring2n ringp ringn vpl vbt vcc s3e vco_stage
vtail1  s1e 0 0
vtail2  s2e 0 0
vtail3  s3e 0 0

* The ring's loads in the loop: the output buffer and the first divider. The
* chain behind that divider moved the ring's frequency by 11 ppm at tt, and
* is left out, since every device costs time in each of the detector's cycles.
xout   ringp ringn outp outn vcc 0 outbuf
cloadp outp 0 150f
cloadn outn 0 150f
xhalf  ringp ringn halfp halfn vcc 0 cml_div2

* The ring starts from a short kick, since a noiseless run holds it at its
* balanced point. During the detector's cycles a hold current, 1.5 times a
* stage's tail as measured, keeps it switched instead: the stages draw their tail
* currents from the bias as in the loop, and a mismatch sample's ring cannot
* start from its offsets and fill the tail meters at 5.6 GHz.
ikick ringp 0 pulse(0 100u 20p 10p 10p 50p 1)
ihold ringp 0 {hold}

* A spare filter on sources of its own, from which the bench reads C1 at the
* corner's capacitor models
xspare fctrl fz fz preset vcc 0 loop_filter
vfc    fctrl 0 dc {(vcc - 0.1) / 2} ac 1
vfz    fz    0 {(vcc - 0.1) / 2}

* The filter starts at the chosen VCTRL and at VMID; from zero the bias
* reference's operating point does not converge with the pumps attached.
.ic v(vctrl)={vctrl0} v(vz)={vz0}

* The bench drives the runs through ngspice's pipe mode: ring runs by tran,
* and the detector's cycles by this analysis, paused at each cycle boundary
* to read the charge and move FB.
.save v(ref) v(fb) v(enable) v(up) v(dn) v(vctrl) v(vz) v(vmid) v(ringp) v(ringn) i(vtail1) i(vtail2) i(vtail3) i(vfc)
.tran 5p {t_stop} 0 {max_step}
