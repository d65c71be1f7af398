* ============================================================================
* chain.sp   Ring at its reach through the whole divider chain
* ============================================================================

* The kit resistors' unused thermal nodes are tied by rshunt, and the slight
* damping of xmu keeps trap integration from ringing on the bias nodes.
.option method=trap xmu=0.49 rshunt=1e11

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The counter, its NSEL levels and its FB load ramp from zero in 0.5 ns, as a
* TSPC stage is ill-conditioned at DC. The converter starts at full VDD,
* since its self-bias takes tens of ns to recover from a VDD ramp.
vcc   vcc   0 {vcc}
vdd   vdd   0 {vdd}
vddc  vddc  0 pwl(0 0 0.5n {vdd})
vnsel0 nsel0 0 pwl(0 0 0.5n {vdd * nsel0})
vnsel1 nsel1 0 pwl(0 0 0.5n {vdd * nsel1})

* ----------------------------------------------------------------------------
* Static controls through the IP's level shifters
* ----------------------------------------------------------------------------

* band 15
xls0 vdd b0 vdd vcc 0 lvlshift
xls1 vdd b1 vdd vcc 0 lvlshift
xls2 vdd b2 vdd vcc 0 lvlshift
xls3 vdd b3 vdd vcc 0 lvlshift

* pump trim
vtrim0 a_t0 0 {vdd * trim0}
vtrim1 a_t1 0 {vdd * trim1}
vtrim2 a_t2 0 {vdd * trim2}
xlt0 a_t0 t0 vdd vcc 0 lvlshift
xlt1 a_t1 t1 vdd vcc 0 lvlshift
xlt2 a_t2 t2 vdd vcc 0 lvlshift

* preset switches open
xlp 0 preseth vdd vcc 0 lvlshift

* ----------------------------------------------------------------------------
* Pumps held UP into the loop filter
* ----------------------------------------------------------------------------

* UP high and DN low, as the PFD gives them while FB lags. VCTRL and VZ start
* at the operating point, which is where the held pumps leave them.
xpump vdd 0 0 vdd ibm iba t0 t1 t2 vctrl vz vmid preseth vcc vdd 0 pump_core

* ----------------------------------------------------------------------------
* Ring, output buffer and the chain
* ----------------------------------------------------------------------------

xring vctrl vz b0 b1 b2 b3 outp outn vmid ibm iba vcc 0 vco_ring

cwp  outp 0 10f
cwn  outn 0 10f
xbuf outp outn bufp bufn vcc 0 outbuf
cbp  bufp 0 150f
cbn  bufn 0 150f

* The chain of spice/fbdiv.sp, cell by cell, with the counter on its own
* supply and the estimated routes between the cells
xhalf    outp  outn  halfp    halfn    vcc 0       cml_div2
cwh1     halfp 0 5f
cwh2     halfn 0 5f
xquarter halfp halfn quarterp quartern vcc 0       cml_div2
cwq1     quarterp 0 5f
cwq2     quartern 0 5f
xconvert quarterp quartern clock vcc vdd 0       cml2cmos
xcount   clock nsel0 nsel1 fb vddc 0             tspc_div678

* PFD divide-by-2 flop and the estimated wire load on FB
xpfd fbq fbqn fb fbqn vddc vddc 0 sg13g2_dfrbp_1
cfb  fb 0 20f

* ----------------------------------------------------------------------------
* Start kicks and the output probe
* ----------------------------------------------------------------------------

* A noiseless run holds the ring and the dividers at their balanced
* operating points. Short current kicks tip them.
ikr outp     0 pulse(0 100u 20p 10p 10p 50p 1)
ik1 halfp    0 pulse(0 50u 20p 10p 10p 100p 1)
ik2 quarterp 0 pulse(0 50u 20p 10p 10p 100p 1)

* Equal currents drawn from both outputs after the counted periods shift
* their common mode by the outputs' own resistance.
iprp outp 0 pulse(0 {iprobe} {tprobe} 10p 10p {wprobe} 1)
iprn outn 0 pulse(0 {iprobe} {tprobe} 10p 10p {wprobe} 1)

.save v(outp) v(outn) v(fb) v(clock) v(vctrl) v(vz) v(vmid)
