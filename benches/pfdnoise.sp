* ============================================================================
* pfdnoise.sp   Interleaved and plain PFD on one noisy supply
* ============================================================================

* The bench script sets tfirst, period, edge, tstop and maxstep, and writes
* the supply noise source vnoise, from vdd_dc to vdd_pfd, into its own file.

* The default reltol of 1e-3 moved the plain PFD's widths by 34 ps at ss.
* With 1e-4 they stay within 0.4 ps of a run at trtol=1 and a 50 ps step,
* at half its cost. The kit resistors need the node shunt, as in
* the pump bench.
.option method=trap reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Both PFDs share vdd_pfd, which carries the noise. The drivers and the
* pumps' 1.2 V pins stay on the quiet vdd.
vcc      vcc        0          {vcc}
vdd      vdd        0          {vdd}
vdc      vdd_dc     0          {vdd}

* ----------------------------------------------------------------------------
* Clocks and release
* ----------------------------------------------------------------------------

* REF and FB at the same time, so both outputs carry their t_d pulse
vref     ref_src    0          pulse(0 {vdd} {tfirst} {edge} {edge} {period/2-edge} {period})
vfb      fb_src     0          pulse(0 {vdd} {tfirst} {edge} {edge} {period/2-edge} {period})
venable  enable_src 0          pwl(0 0 {tfirst/2} 0 {tfirst/2+edge} {vdd})

* pad drivers, one for each input of each PFD
rrefi    ref_src    refi_in    200
rfbi     fb_src     fbi_in     200
rrefp    ref_src    refp_in    200
rfbp     fb_src     fbp_in     200
renable  enable_src enable_in  1k
xbrefi   refi       refi_in    vdd 0 sg13g2_buf_4
xbfbi    fbi        fbi_in     vdd 0 sg13g2_buf_4
xbrefp   refp       refp_in    vdd 0 sg13g2_buf_4
xbfbp    fbp        fbp_in     vdd 0 sg13g2_buf_4
xbenable enable     enable_in  vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Detectors
* ----------------------------------------------------------------------------

xipfd    refi fbi enable upi upbi dni dnbi vdd_pfd 0 ipfd
xplain   refp fbp enable upp upbp dnp dnbp vdd_pfd 0 pfd_plain

* ----------------------------------------------------------------------------
* Pump loads
* ----------------------------------------------------------------------------

* Each PFD drives the steering pairs of its own main and aux pump. The
* preset holds VCTRL and VZ at VMID, so the outputs stay inside the window
* over the whole run.
xpumpi   upi upbi dni dnbi ibmi ibai 0 0 vcc vctrli vzi vmid vcc vcc vdd 0 pump_core
xpumpp   upp upbp dnp dnbp ibmp ibap 0 0 vcc vctrlp vzp vmid vcc vcc vdd 0 pump_core

* Each bias input sinks about 57 uA at ss, near the pump reference that
* the ring bias gives there.
xribmi   ibmi       0          0 rppd w=1u l=120u m=1 b=0
xribai   ibai       0          0 rppd w=1u l=120u m=1 b=0
xribmp   ibmp       0          0 rppd w=1u l=120u m=1 b=0
xribap   ibap       0          0 rppd w=1u l=120u m=1 b=0

* VMID near the middle of the control window
xrmidt   vcc        vmid       0 rppd w=1u l=19.3u m=1 b=0
xrmidb   vmid       0          0 rppd w=1u l=19.3u m=1 b=0

.tran 1p {tstop} 0 {maxstep}

.control
set num_threads=1
save v(upi) v(dni) v(upp) v(dnp) v(vdd_pfd)
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata pfdnoise_waves.txt v(upi) v(dni) v(upp) v(dnp) v(vdd_pfd)
.endc
