* ============================================================================
* loop.sp   Closed loop on transistors from its locked point
* ============================================================================

* Plain trap rang on the quiet bias nodes, and the bipolar model sometimes
* stalled the operating point: slight damping and a 100 GOhm shunt on each
* node (33 pA at VCC) cure both.
.option method=trap xmu=0.49 rshunt=1e11

* Supplies; the bench's own drivers sit on vddb, off the IP's power. VDD
* powers up in 0.5 ns: at full VDD the TSPC counter is ill-conditioned at DC,
* the operating point falls back to a pseudo-transient, and that drops the
* initial conditions below.
vcc  vcc  0 {vcc}
vdd  vdd  0 pwl(0 0 0.5n {vdd})
vddb vddb 0 {vdd}

* reference through a pad driver; the bench moves its delay at the release
vref    ref_src 0 pulse(0 {vdd} {ref_delay} {ref_edge} {ref_edge} {ref_width} {ref_period})
rref    ref_src ref_in 200
xrefbuf ref ref_in vddb 0 sg13g2_buf_4

* static controls through their drivers' resistance
venable enable_src 0 pwl(0 0 {t_enable} 0 {t_enable + enable_edge} {vdd})
renable enable_src enable 1k
vpreset preset 0 0
vband0  band0 0 {band0 * vdd}
vband1  band1 0 {band1 * vdd}
vband2  band2 0 {band2 * vdd}
vband3  band3 0 {band3 * vdd}
vnsel0  nsel0 0 {nsel0 * vdd}
vnsel1  nsel1 0 {nsel1 * vdd}
vtrim0  trim0 0 0
vtrim1  trim1 0 0
vtrim2  trim2 0 {vdd}

* IP with its loads
xpll ref enable preset band0 band1 band2 band3 nsel0 nsel1 trim0 trim1 trim2 outp outn fb vcc vdd 0 surlock
cloadp outp 0 150f
cloadn outn 0 150f
cfb    fb   0 10f

* Locked operating point. The ring starts from a short current kick, as
* in ring_search.sp: holding its outputs at VCC and VCC - 0.35 V by .ic
* left the operating point without a solution at tt.
.ic v(xpll.vctrl)={vctrl0} v(xpll.vz)={vz0}
ikick xpll.ringp 0 pulse(0 100u 20p 10p 10p 50p 1)

* The bench drives the run through ngspice's pipe mode, pausing it to place
* the release.
.save v(ref) v(fb) v(enable) v(xpll.vctrl) v(xpll.vz) v(xpll.xdiv.clock) v(xpll.ringp) v(xpll.ringn) i(vcc) i(vdd)
.tran 7p {t_stop} 0 7p
