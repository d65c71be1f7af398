* chain bench: feedback divider chain at the ring's highest reach
* ============================================================================
* chain.sp   Divider chain from the ring at its reach and from a sweep
* ============================================================================

.param ring_on  = 1
.param sweep_on = 0
.param fin      = 5e9
.param swing    = 0.35
.param rsrc     = 400

* The kit resistors' unused thermal nodes are tied by rshunt, and the slight
* damping of xmu keeps trap integration from ringing on the bias nodes.
.option method=trap xmu=0.49 rshunt=1e11

* ----------------------------------------------------------------------------
* Supplies: the ring run and the sweep run each power their own half
* ----------------------------------------------------------------------------

* The idle half sits unpowered. Each counter and its FB load ramp from zero
* in 0.5 ns, as a TSPC stage is ill-conditioned at DC. The converter starts at full VDD, since its
* self-bias takes tens of ns to recover from a VDD ramp.
vccr  vccr  0 {vcc*ring_on}
vccl  vccl  0 {vcc*ring_on}
vdda  vdda  0 {vdd*ring_on}
vddc  vddc  0 pwl(0 0 0.5n {vdd*ring_on})
vddl  vddl  0 {vdd*ring_on}
vccs  vccs  0 {vcc*sweep_on}
vdds  vdds  0 {vdd*sweep_on}
vddsc vddsc 0 pwl(0 0 0.5n {vdd*sweep_on})
vddsl vddsl 0 {vdd*sweep_on}

* ----------------------------------------------------------------------------
* Ring controls at the reach: band 15, VCTRL at VCC, VZ at VMID + 0.6 V
* ----------------------------------------------------------------------------

* main pump's rail on the integrating capacitor
vctrl vctrl_src 0 {vcc*ring_on}
rctrl vctrl_src vctrl 1k
cctrl vctrl 0 20p

* aux pump's extreme on VZ, through the filter's zero resistor and C2
vzoff vz_src vmid 0.6
rz    vz_src vz 10k
cz    vz 0 0.76p

* band code at VDD levels through the IP's level shifters
xls0 vddl b0 vddl vccl 0 lvlshift
xls1 vddl b1 vddl vccl 0 lvlshift
xls2 vddl b2 vddl vccl 0 lvlshift
xls3 vddl b3 vddl vccl 0 lvlshift

* ----------------------------------------------------------------------------
* Ring with its output buffer and the whole chain at N = 24
* ----------------------------------------------------------------------------

.include spice/vco_ring.sp

xring vctrl vz b0 b1 b2 b3 outp outn vmid ibm iba vccr 0 vco_ring

* pump bias inputs, one diode-connected PMOS each
xibm ibm ibm vccl vccl sg13_hv_pmos w=10u l=1u ng=1 m=1
xiba iba iba vccl vccl sg13_hv_pmos w=10u l=1u ng=1 m=1

* output buffer into the fabric's load, and the routes
cwp  outp 0 10f
cwn  outn 0 10f
xbuf outp outn bufp bufn vccl 0 outbuf
cbp  bufp 0 150f
cbn  bufn 0 150f

* The chain of spice/fbdiv.sp, cell by cell, with the counter on its own
* supply and the estimated routes between the cells
xhalf    outp  outn  halfp    halfn    vccl 0       cml_div2
cwh1     halfp 0 5f
cwh2     halfn 0 5f
xquarter halfp halfn quarterp quartern vccl 0       cml_div2
cwq1     quarterp 0 5f
cwq2     quartern 0 5f
xconvert quarterp quartern clock vccl vdda 0      cml2cmos
xcount   clock 0 0 fb vddc 0                      tspc_div678

* PFD divide-by-2 flop and the estimated wire load on FB
xpfd fbq fbqn fb fbqn vddc vddc 0 sg13g2_dfrbp_1
cfb  fb 0 20f

* A noiseless run holds the ring and the dividers at their balanced
* operating points. Short current kicks tip them.
ikr outp     0 pulse(0 100u 20p 10p 10p 50p 1)
ik1 halfp    0 pulse(0 50u 20p 10p 10p 100p 1)
ik2 quarterp 0 pulse(0 50u 20p 10p 10p 100p 1)

* ----------------------------------------------------------------------------
* Sweep: the same chain from a CML source at the ring's swing and impedance
* ----------------------------------------------------------------------------

* Clipped sines give edges of about a quarter period and, unlike pulse
* sources, no breakpoints, which cut the time step four times a cycle.
bsp sp 0 v = {sweep_on*(vcc - swing/2)} + {sweep_on*swing/2/tanh(2)}*tanh(2*sin({2*pi*fin}*time))
bsn sn 0 v = {sweep_on*(vcc - swing/2)} - {sweep_on*swing/2/tanh(2)}*tanh(2*sin({2*pi*fin}*time))
rsp sp ckp {rsrc}
rsn sn ckn {rsrc}
cwsp ckp 0 10f
cwsn ckn 0 10f

xhalfs    ckp    ckn    halfsp    halfsn    vccs 0  cml_div2
cws1      halfsp 0 5f
cws2      halfsn 0 5f
xquarters halfsp halfsn quartersp quartersn vccs 0  cml_div2
cws3      quartersp 0 5f
cws4      quartersn 0 5f
xconverts quartersp quartersn clocks vccs vdds 0  cml2cmos
xcounts   clocks 0 0 fbs vddsc 0                  tspc_div678

xpfds fbsq fbsqn fbs fbsqn vddsc vddsc 0 sg13g2_dfrbp_1
cfbs  fbs 0 20f

iks1 halfsp    0 pulse(0 50u 0 10p 10p 100p 1)
iks2 quartersp 0 pulse(0 50u 0 10p 10p 100p 1)

.save v(outp) v(outn) v(fb) v(clock) v(vctrl) v(vz) v(vmid) v(vddl)
.save v(sp) v(sn) v(fbs) v(clocks) v(vddsl)

.control
set noaskquit

* ----------------------------------------------------------------------------
* Run plan
* ----------------------------------------------------------------------------

* Run 0 is the ring at its reach. The sweep then runs the listed ratios of
* the ring's frequency, upward from 1.1 while the count is exact, or
* downward from 1.0 when 1.1 fails. A sweep point costs about as much as
* the ring run, since the idle half is still evaluated, so the steps are
* coarse and stop at 1.4. Every run skips two FB periods and
* checks the next 20.
compose ratios_up   values 1.1 1.4
compose ratios_down values 1.0 0.8 0.6
let skip      = 2
let checked   = 20
let ratio     = 1.1
let step      = 0
let direction = 1
let capped    = 0
let ring_ghz  = 0
let fmax      = 0
let fin_now   = 0
let run       = 0
let done      = 0

while done eq 0

  if run eq 0

* ----------------------------------------------------------------------------
* Ring run: a short start to find the period, then the counted run
* ----------------------------------------------------------------------------

    alterparam ring_on = 1
    alterparam sweep_on = 0
    reset
    tran 2.5p 3n 0 2.5p
    let vd = v(outp) - v(outn)
    meas tran ta when vd=0 rise=3
    meas tran tb when vd=0 rise=8
    let fin_now = 5 / (tb - ta)
    destroy all

    let tstep = 1 / (50 * fin_now)
    let tstop = 1n + (skip + checked + 1.5) * 24 / fin_now
    tran $&tstep $&tstop 0 $&tstep
    linearize v(outp) v(outn) v(fb) v(clock) v(vctrl) v(vz) v(vmid) v(vddl)
    let ck    = v(outp) - v(outn)
    let fbv   = v(fb)
    let conv  = v(clock)
    let vsupply = v(vddl)
    let vzset = v(vz)[0] - v(vmid)[0]
    let vcset = v(vctrl)[0]
    print vcset vzset
  else

* ----------------------------------------------------------------------------
* Sweep run at a ratio of the ring's frequency
* ----------------------------------------------------------------------------

    let fin_now = ratio * ring_ghz * 1e9
    alterparam ring_on = 0
    alterparam sweep_on = 1
    alterparam fin = $&fin_now
    reset
    let tstep = 1 / (50 * fin_now)
    let tstop = 1n + (skip + checked + 1.5) * 24 / fin_now
    tran $&tstep $&tstop 0 $&tstep
    linearize v(sp) v(sn) v(fbs) v(clocks) v(vddsl)
    let ck    = v(sp) - v(sn)
    let fbv   = v(fbs)
    let conv  = v(clocks)
    let vsupply = v(vddsl)
  end

* ----------------------------------------------------------------------------
* Input cycles in each FB period
* ----------------------------------------------------------------------------

  let n     = length(time)
  let dt    = time[1] - time[0]
  let th    = vsupply[n - 1] / 2
  let ckup  = (ck[1, n - 1] gt 0) * (ck[0, n - 2] le 0)
  let fbup  = (fbv[1, n - 1] gt th) * (fbv[0, n - 2] le th)
  let ckcount = avg(ckup) * (vector(n - 1) + 1)
  let fbcount = avg(fbup) * (vector(n - 1) + 1)
  let edges = floor(fbcount[n - 2] + 0.5)

* An FB that stops, or runs too few periods, counts as a whole ratio wrong.
  let error = 24
  let t_first = 0
  let t_last  = 0
  if edges ge skip + checked + 1
    let error = 0
    let k = skip + 1
    while k le skip + checked + 1
      let ik = floor(mean(fbcount lt (k - 0.5)) * (n - 1) + 0.5)
      let m  = floor(ckcount[ik] + 0.5)
      if k eq skip + 1
        let t_first = time[ik]
        let m_first = m
      else
        if abs(m - m_prev - 24) gt error
          let error = abs(m - m_prev - 24)
        end
      end
      let m_prev = m
      let t_last = time[ik]
      let k = k + 1
    end
  end

  if run eq 0

* ----------------------------------------------------------------------------
* Ring frequency and the converter's duty cycle, period by period
* ----------------------------------------------------------------------------

    let ring_ghz = 0
    let duty_low  = 0
    let duty_high = 100
    if t_last gt t_first
      let ring_ghz = (m_prev - m_first) / (t_last - t_first) / 1e9
      let window  = (time[1, n - 1] ge t_first) * (time[1, n - 1] le t_last)
      let cvup    = (conv[1, n - 1] gt th) * (conv[0, n - 2] le th) * window
      let cvdown  = (conv[1, n - 1] le th) * (conv[0, n - 2] gt th) * window
      let upcount = avg(cvup) * (vector(n - 1) + 1)
      let dncount = avg(cvdown) * (vector(n - 1) + 1)
      let cycles  = floor(upcount[n - 2] + 0.5) - 1
      let duty_low  = 100
      let duty_high = 0
      let j = 1
      while j le cycles
        let ia = floor(mean(upcount lt (j - 0.5)) * (n - 1) + 0.5)
        let ib = floor(mean(upcount lt (j + 0.5)) * (n - 1) + 0.5)
        let fall = floor(dncount[ia] + 0.5) + 1
        let ic = floor(mean(dncount lt (fall - 0.5)) * (n - 1) + 0.5)
        let ta = time[ia] + dt * (th - conv[ia]) / (conv[ia + 1] - conv[ia])
        let tb = time[ib] + dt * (th - conv[ib]) / (conv[ib + 1] - conv[ib])
        let tc = time[ic] + dt * (th - conv[ic]) / (conv[ic + 1] - conv[ic])
        let duty = 0
        if (tc gt ta) and (tc lt tb)
          let duty = 100 * (tc - ta) / (tb - ta)
        end
        if duty lt duty_low
          let duty_low = duty
        end
        if duty gt duty_high
          let duty_high = duty
        end
        let j = j + 1
      end
      if cycles lt 4 * checked
        let duty_low  = 0
        let duty_high = 100
      end
    end
    let count_error  = error
    let duty_min_pct = duty_low
    let duty_max_pct = duty_high
* Each figure has its own print, because a print of vectors from different
* plots prefixes each with its plot's name (const.ring_ghz, tran2.duty_min_pct).
    print ring_ghz
    print count_error
    print duty_min_pct
    print duty_max_pct
    if ring_ghz eq 0
      let done = 1
    end
  else

* ----------------------------------------------------------------------------
* Next sweep point
* ----------------------------------------------------------------------------

    let sweep_ghz_$&run   = fin_now / 1e9
    let sweep_error_$&run = error
    print sweep_ghz_$&run sweep_error_$&run
    let step = step + 1
    if direction gt 0
      if error eq 0
        let fmax = fin_now
        if step ge length(ratios_up)
          let capped = 1
          let done = 1
        else
          let ratio = ratios_up[step]
        end
      else
        if step gt 1
          let done = 1
        else
          let direction = -1
          let step = 0
          let ratio = ratios_down[0]
        end
      end
    else
      if error eq 0
        let fmax = fin_now
        let done = 1
      else
        if step ge length(ratios_down)
          let done = 1
        else
          let ratio = ratios_down[step]
        end
      end
    end
  end

  let run = run + 1
  destroy all
end

* ----------------------------------------------------------------------------
* Reach of the chain
* ----------------------------------------------------------------------------

let fmax_ghz     = fmax / 1e9
let fmax_capped  = capped
let reach_ratio  = 0
if ring_ghz gt 0
  let reach_ratio = fmax_ghz / ring_ghz
end
print fmax_ghz fmax_capped reach_ratio
.endc

.end
