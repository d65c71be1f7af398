* ============================================================================
* chain_sweep.sp   Divider chain alone from a source like the ring
* ============================================================================

.option method=trap xmu=0.49 rshunt=1e11

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vcc    vcc    0 {vcc}
vdd    vdd    0 {vdd}
vddc   vddc   0 pwl(0 0 0.5n {vdd})
vnsel0 nsel0  0 pwl(0 0 0.5n {vdd * nsel0})
vnsel1 nsel1  0 pwl(0 0 0.5n {vdd * nsel1})

* ----------------------------------------------------------------------------
* Source at the ring's swing, common mode, edges and output resistance
* ----------------------------------------------------------------------------

* Clipped sines have no breakpoints, which would cut the time step four
* times a cycle. The clipping sets the slope at the crossing, so the edges
* are those of the ring's own outputs.
bsp sp 0 v = {level} + {swing / 2 / tanh(edge)} * tanh({edge} * sin({2 * pi * fin} * time))
bsn sn 0 v = {level} - {swing / 2 / tanh(edge)} * tanh({edge} * sin({2 * pi * fin} * time))
rsp sp outp {rout}
rsn sn outn {rout}

* the ring's other loads on the same nets
cwp  outp 0 10f
cwn  outn 0 10f
xbuf outp outn bufp bufn vcc 0 outbuf
cbp  bufp 0 150f
cbn  bufn 0 150f

* ----------------------------------------------------------------------------
* Chain as in the ring run
* ----------------------------------------------------------------------------

xhalf    outp  outn  halfp    halfn    vcc 0       cml_div2
cwh1     halfp 0 5f
cwh2     halfn 0 5f
xquarter halfp halfn quarterp quartern vcc 0       cml_div2
cwq1     quarterp 0 5f
cwq2     quartern 0 5f
xconvert quarterp quartern clock vcc vdd 0       cml2cmos
xcount   clock nsel0 nsel1 fb vddc 0             tspc_div678

xpfd fbq fbqn fb fbqn vddc vddc 0 sg13g2_dfrbp_1
cfb  fb 0 20f

ik1 halfp    0 pulse(0 50u 0 10p 10p 100p 1)
ik2 quarterp 0 pulse(0 50u 0 10p 10p 100p 1)

.save v(outp) v(outn) v(fb) v(clock)
