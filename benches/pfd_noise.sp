* ============================================================================
* pfd_noise.sp   Node noise of the interleaved PFD in reset
* ============================================================================

* The kit resistors need the node shunt, as in the pump bench. The
* operating point skips the first plain iteration and starts with gmin
* stepping, which needs a sixth of the iterations here.
.option method=trap rshunt=1e12 noopiter

* supplies; the bench's own drivers sit on vddb, off the IP's power
vcc  vcc  0 {vcc}
vdd  vdd  0 {vdd}
vddb vddb 0 {vdd}

* ----------------------------------------------------------------------------
* Detector in reset, with REF and FB low
* ----------------------------------------------------------------------------

* Released, the flops rest in whichever state the operating point finds,
* and the node noise moved by 35 % between two solver settings at tt. In
* reset every flop has one state.

vref    ref_src    0 0
vfb     fb_src     0 0
rref    ref_src    ref_in 200
rfb     fb_src     fb_in  200
xrefin  ref ref_in vddb 0 sg13g2_buf_4
xfbin   fb  fb_in  vddb 0 sg13g2_buf_4
venable enable_src 0 0
renable enable_src enable 1k

xpfd  ref fb enable up upb dn dnb vdd 0 ipfd

* ----------------------------------------------------------------------------
* Pump loads
* ----------------------------------------------------------------------------

* The preset holds VCTRL and VZ at VMID, and each bias input sinks about
* 57 uA at ss, as in the detector noise bench.
xpump   up upb dn dnb ibm iba 0 0 vcc vctrl vz vmid vcc vcc vdd 0 pump_core
xribm   ibm  0    0 rppd w=1u l=120u m=1 b=0
xriba   iba  0    0 rppd w=1u l=120u m=1 b=0
xrmidt  vcc  vmid 0 rppd w=1u l=19.3u m=1 b=0
xrmidb  vmid 0    0 rppd w=1u l=19.3u m=1 b=0

* ----------------------------------------------------------------------------
* Noise input
* ----------------------------------------------------------------------------

* .noise needs an input source; this one reaches no node of the circuit.
vinput input 0 dc 0 ac 1
rinput input 0 1k noisy=0
