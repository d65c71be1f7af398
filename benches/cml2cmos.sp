* cml2cmos bench: converter driven by a divider, counter clock load
* ============================================================================
* cml2cmos.sp   Converter duty cycle, edges, power and lv stress
* ============================================================================

.param fout  = 800e6
.param tin   = {0.5/fout}
.param swing = 0.35
.param rsrc  = 400

* A 100 Gohm shunt on every node keeps Newton converging. Without it the
* VBIC devices stop a transient with timestep too small at random steps.
.option method=trap rshunt=1e11

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vccd vccd 0 {vcc}
vccc vccc 0 {vcc}
vdd  vdd  0 {vdd}

* ----------------------------------------------------------------------------
* Second divider as the driver, clocked at twice the output rate
* ----------------------------------------------------------------------------

vsp sp 0 pulse({vcc-swing} {vcc} 0 {0.25*tin} {0.25*tin} {0.25*tin} {tin})
vsn sn 0 pulse({vcc} {vcc-swing} 0 {0.25*tin} {0.25*tin} {0.25*tin} {tin})
rsp sp ckp {rsrc}
rsn sn ckn {rsrc}

xdrv ckp ckn inp inn vccd 0 cml_div2
cw1  inp 0 5f
cw2  inn 0 5f

* Kick the divider out of its symmetric operating point
ik1 inp 0 pulse(0 50u 0 10p 10p 100p 1)

* ----------------------------------------------------------------------------
* Converter and its load, the counter on its own supply
* ----------------------------------------------------------------------------

xdut  inp inn out vccc vdd 0 cml2cmos
cck   out 0 3f
xload out 0 0 fb vddc 0 tspc_div678
cfb   fb 0 20f

* The counter supply ramps from zero, as the operating point of a TSPC stage
* with its clock high often fails to converge at the slow and fast corners.
vddc  vddc 0 pwl(0 0 0.5n {vdd})

.control
set noaskquit

* ----------------------------------------------------------------------------
* Output rates
* ----------------------------------------------------------------------------

* 300 MHz covers the lowest band of the search, 1200 MHz its highest. The
* 1580 MHz point is the ring's reach at ff over four, with 10 % margin.
set labels = ( f300 f600 f800 f1200 f1580 )
compose rates values 300e6 600e6 800e6 1200e6 1580e6
let settle  = 4
let periods = 8

let k            = 0
let lowest_duty  = 100
let highest_duty = 0
let slowest_edge = 0
let gate_high    = 0
let gate_low     = 10

while k lt length(rates)
  let f = rates[k]
  let k = k + 1
  alterparam fout = $&f
  reset
  let period = 1/f
  let tstep  = period/500
  if tstep gt 4e-12
    let tstep = 4e-12
  end
  let tstop = period*(settle + periods)
  let t0    = period*settle
  tran $&tstep $&tstop 0 $&tstep
  linearize v(out) v(vdd) v(vccc) v(xdut.ap) v(xdut.an) i(vdd) i(vccc)

* ----------------------------------------------------------------------------
* Duty cycle, 10-90 % edges and power over whole periods
* ----------------------------------------------------------------------------

  let n       = length(time)
  let supply  = v(vdd)[0]
  let window  = time[1,n-1] ge t0
  let span    = mean(window)*(n-1)
  let level   = v(out)[1,n-1]
  let slope   = v(out)[1,n-1] - v(out)[0,n-2]
  let rising  = (((v(out)[1,n-1] gt supply/2) - (v(out)[0,n-2] gt supply/2)) gt 0) * window
  let falling = (((v(out)[0,n-2] gt supply/2) - (v(out)[1,n-1] gt supply/2)) gt 0) * window
  let band    = (level gt 0.1*supply) and (level lt 0.9*supply)
  let rises   = mean(rising)*(n-1)
  let falls   = mean(falling)*(n-1)

  let duty = 100*mean((level gt supply/2)*window)*(n-1)/span
  let rise = 0
  let fall = 0
  if (rises gt 0) and (falls gt 0)
    let rise = 1e12*tstep*mean(band*(slope gt 0)*window)*(n-1)/rises
    let fall = 1e12*tstep*mean(band*(slope lt 0)*window)*(n-1)/falls
  end
  let power = -1e3*(supply*mean(i(vdd)[1,n-1]*window) + v(vccc)[0]*mean(i(vccc)[1,n-1]*window))*(n-1)/span

* Extremes on the lv gates behind the coupling capacitors
  let high = vecmax(v(xdut.ap))
  if vecmax(v(xdut.an)) gt high
    let high = vecmax(v(xdut.an))
  end
  let low = vecmin(v(xdut.ap))
  if vecmin(v(xdut.an)) lt low
    let low = vecmin(v(xdut.an))
  end

  let duty_pct_$labels[$&k] = duty
  let rise_ps_$labels[$&k]  = rise
  let fall_ps_$labels[$&k]  = fall
  let edges_$labels[$&k]    = rises
  print duty_pct_$labels[$&k] rise_ps_$labels[$&k] fall_ps_$labels[$&k] edges_$labels[$&k]
  if f eq 800e6
    let power_mw = power
    print power_mw
  end

* A missing or extra edge voids the duty figure
  if rises ne periods
    let duty = 0
  end
  if duty lt lowest_duty
    let lowest_duty = duty
  end
  if duty gt highest_duty
    let highest_duty = duty
  end
  if rise gt slowest_edge
    let slowest_edge = rise
  end
  if fall gt slowest_edge
    let slowest_edge = fall
  end
  if high gt gate_high
    let gate_high = high
  end
  if low lt gate_low
    let gate_low = low
  end
  destroy all
end

* ----------------------------------------------------------------------------
* Worst case over the rates
* ----------------------------------------------------------------------------

let duty_min_pct  = lowest_duty
let duty_max_pct  = highest_duty
let edge_max_ps   = slowest_edge
let lv_gate_max_v = gate_high
let lv_gate_min_v = gate_low
print duty_min_pct duty_max_pct edge_max_ps lv_gate_max_v lv_gate_min_v
.endc

.end
