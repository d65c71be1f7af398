* ============================================================================
* drift.sp   Ring with its loop loads for the held band
* ============================================================================

* Plain trap rang on the quiet bias nodes, and the bipolar model sometimes
* stalled the operating point: slight damping and a 100 GOhm shunt on each
* node (33 pA at VCC) cure both.
.option method=trap xmu=0.49 rshunt=1e11

* KLU ran single ring runs of this deck 1.5 to 1.8 times faster than
* Sparse 1.3, but lost the cold search's operating point at ss, so the deck
* keeps the default solver.

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* band code at VDD levels through the IP's level shifters
vband0 a0 0 0
vband1 a1 0 0
vband2 a2 0 0
vband3 a3 0 0
xls0   a0 b0 vdd vcc 0 lvlshift
xls1   a1 b1 vdd vcc 0 lvlshift
xls2   a2 b2 vdd vcc 0 lvlshift
xls3   a3 b3 vdd vcc 0 lvlshift

* control voltage on the integrating capacitor of the loop filter
vctrl vctrl_src 0 {vcc / 2}
rctrl vctrl_src vctrl 1k
cctrl vctrl 0 20p

* VZ rests on VMID through the filter's resistor
rzero vz vmid 20k

* ring, output buffer into the fabric and the first divider
xring  vctrl vz b0 b1 b2 b3 ringp ringn vmid ibm iba vcc 0 vco_ring
xout   ringp ringn outp outn vcc 0 outbuf
cloadp outp 0 150f
cloadn outn 0 150f
xdiv1  ringp ringn halfp halfn vcc 0 cml_div2

* The rest of the chain is left out, which halves the run time. 15 fF on
* the first divider's outputs stands in for it: band 8 at tt ran within
* 0.01 % of the ring with the whole chain.
chalfp halfp 0 15f
chalfn halfn 0 15f

* pump references, one diode-connected PMOS each as in the pumps
xibm ibm ibm vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=1
xiba iba iba vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=1

* A noiseless run holds the ring at its balanced point, so a short
* current kick stands in for device noise.
ikick ringp 0 pulse(0 100u 20p 10p 10p 50p 1)
