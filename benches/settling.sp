* ============================================================================
* settling.sp   Detector, pumps and ring bias with a behavioural FB
* ============================================================================

* Slight damping and a 1 TOhm node shunt, as in the dead-zone bench
.option method=trap xmu=0.49 rshunt=1e12

* Supplies; the bench's own drivers sit on vddb, off the IP's power. VDD
* powers up in 0.5 ns: with the phase integrator attached, the operating point
* at full VDD failed in gmin and source stepping.
vcc  vcc  0 {vcc}
vdd  vdd  0 pwl(0 0 0.5n {vdd})
vddb vddb 0 {vdd}

* reference through a pad driver; the bench moves its delay at the release
vref    ref_src 0 pulse(0 {vdd} {ref_delay} {ref_edge} {ref_edge} {ref_width} {ref_period})
rref    ref_src ref_in 200
xrefbuf ref ref_in vddb 0 sg13g2_buf_4

* release and controls through their drivers' resistance, at VCC levels
venable enable_src 0 pwl(0 0 {t_enable} 0 {t_enable + enable_edge} {vdd})
renable enable_src enable 1k
vpreset preset 0 0
vband0  b0 0 {band0 * vcc}
vband1  b1 0 {band1 * vcc}
vband2  b2 0 {band2 * vcc}
vband3  b3 0 {band3 * vcc}
vtrim   t2 0 {vcc}

* detector, pumps and the ring bias that loads them
xpfd  ref fb enable up upb dn dnb vdd 0 ipfd
xpump up upb dn dnb ibm iba 0 0 t2 vctrl vz vmid preset vcc vdd 0 pump_core
xbias vctrl vz b0 b1 b2 b3 vpl vbt vmid ibm iba vcc 0 vco_bias

* The three stages load VPL and VBT as in the ring, each held at its
* balanced point by its own output, as in the dead-zone bench.
xstage1 s1p s1p s1p s1n vpl vbt vcc 0 vco_stage
xstage2 s2p s2p s2p s2n vpl vbt vcc 0 vco_stage
xstage3 s3p s3p s3p s3n vpl vbt vcc 0 vco_stage

* Ring and dividers as one phase integrator with the corner's law of the
* locked band, turning at the ring over 28: every band's entry holds that law,
* so the band pins need no care.
nvco vctrl vz b0 b1 b2 b3 0 phasep phasen ring
.model ring surlock_vco
+ f0={f_band} f1={f_band} f2={f_band} f3={f_band} f4={f_band} f5={f_band} f6={f_band} f7={f_band}
+ f8={f_band} f9={f_band} f10={f_band} f11={f_band} f12={f_band} f13={f_band} f14={f_band} f15={f_band}
+ kv0={kv} kv1={kv} kv2={kv} kv3={kv} kv4={kv} kv5={kv} kv6={kv} kv7={kv}
+ kv8={kv} kv9={kv} kv10={kv} kv11={kv} kv12={kv} kv13={kv} kv14={kv} kv15={kv}
+ kz0={kz} kz1={kz} kz2={kz} kz3={kz} kz4={kz} kz5={kz} kz6={kz} kz7={kz}
+ kz8={kz} kz9={kz} kz10={kz} kz11={kz} kz12={kz} kz13={kz} kz14={kz} kz15={kz}
+ vmid={vmid_ring} vth={vcc / 2} tau={tau} divide={divide}

* FB through a pad driver as REF
aphase [%vd(phasep phasen)] [divided] phase_bridge
.model phase_bridge adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
afbout [divided] [fb_src] fb_bridge
.model fb_bridge dac_bridge(out_low=0 out_high={vdd} t_rise={ref_edge} t_fall={ref_edge})
rfb    fb_src fb_in 200
xfbbuf fb fb_in vddb 0 sg13g2_buf_4

* With the detector and pumps attached the bias reference's operating point
* does not converge from zero, so the filter starts at the locked point.
.ic v(vctrl)={vctrl0} v(vz)={vz0}

* The bench drives the run through ngspice's pipe mode, pausing it to place
* the release.
.save v(ref) v(fb) v(enable) v(vctrl) v(vz)
.tran 10p {t_stop} 0 {max_step}
