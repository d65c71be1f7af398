* ============================================================================
* chain_noise.sp   Feedback divider chain from its crossing point
* ============================================================================

.param swing = 0.35

* A 1 GOhm shunt on every node (3.3 nA at VCC) keeps Newton converging.
* With the divider bench's 100 GOhm the operating point of the chain at its
* crossing failed at ss.
.option method=trap rshunt=1e9

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Ring output, 400 ohm a side
* ----------------------------------------------------------------------------

* Sine sources start at their mean, so the operating point holds each CML
* latch and the converter where their outputs cross, and a transient starts
* from there. A short kick tips each divider out of its symmetric state.
vsp sp 0 dc {vcc - swing / 2} sin({vcc - swing / 2} {swing / 2} {fring} 0 0 0)
vsn sn 0 dc {vcc - swing / 2} sin({vcc - swing / 2} {swing / 2} {fring} 0 0 180)
rsp sp ckp 400
rsn sn ckn 400
ikick1 xdiv.halfp    0 pulse(0 50u 0 10p 10p 100p 1)
ikick2 xdiv.quarterp 0 pulse(0 50u 0 10p 10p 100p 1)

* ----------------------------------------------------------------------------
* Chain at N = 28 and its load
* ----------------------------------------------------------------------------

vnsel0 nsel0 0 {vdd}
vnsel1 nsel1 0 0
xdiv   ckp ckn nsel0 nsel1 fb vcc vdd 0 fbdiv

* PFD divide-by-2 flop and the estimated upper wire load
xload  fbq fbqn fb fbqn vdd vdd 0 sg13g2_dfrbp_1
cwire  fb 0 20f

* .noise needs an input source; this one reaches no node of the circuit.
vinput input 0 dc 0 ac 1
rinput input 0 1k noisy=0
