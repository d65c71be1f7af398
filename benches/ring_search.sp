* ============================================================================
* ring_search.sp   Ring frequency with the loads it sees in the loop
* ============================================================================

* Plain trap rang on the quiet bias nodes, and the bipolar model sometimes
* stalled the operating point: slight damping and a 100 GOhm shunt on each
* node (33 pA at VCC) cure both.
.option method=trap xmu=0.49 rshunt=1e11

* VDD powers up in 0.5 ns, because the TSPC counter at full VDD is
* ill-conditioned at DC and the operating point fails at ff.
vcc  vcc  0 {vcc}
vdd  vdd  0 pwl(0 0 0.5n {vdd})

* static controls through their drivers' resistance
vband0 band0_src 0 0
vband1 band1_src 0 0
vband2 band2_src 0 0
vband3 band3_src 0 0
rband0 band0_src b0 1k
rband1 band1_src b1 1k
rband2 band2_src b2 1k
rband3 band3_src b3 1k
vnsel0 nsel0 0 {nsel0 * vdd}
vnsel1 nsel1 0 {nsel1 * vdd}
vctrl  vctrl_src 0 {vcc / 2}
rctrl  vctrl_src vctrl 1k
cctrl  vctrl 0 20p

* VZ rests on VMID through the filter's resistor
rzero vz vmid 20k

* ring with the loads it sees in the loop
xring vctrl vz b0 b1 b2 b3 ringp ringn vmid ibm iba vcc 0 vco_ring
xout  ringp ringn outp outn vcc 0 outbuf
xdiv  ringp ringn nsel0 nsel1 fb vcc vdd 0 fbdiv
cloadp outp 0 150f
cloadn outn 0 150f
cfb    fb   0 10f

* pump references, one diode-connected PMOS each as in the pumps
xibm ibm ibm vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=1
xiba iba iba vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=1

* A noiseless run holds the ring at its balanced point, so a short
* current kick stands in for device noise.
ikick ringp 0 pulse(0 100u 20p 10p 10p 50p 1)
