* cml_div2 bench: two dividers and the converter from a ring-level clock
* ============================================================================
* cml_div2.sp   Divider chain division, maximum frequency and power
* ============================================================================

.param fin   = 1e9
.param tin   = {1/fin}
.param swing = 0.35
.param rsrc  = 400

* A 100 Gohm shunt on every node keeps Newton converging. Without it the
* VBIC devices stop a transient with timestep too small at random steps.
.option method=trap rshunt=1e11

* ----------------------------------------------------------------------------
* Supplies, one for each stage
* ----------------------------------------------------------------------------

vcc1 vcc1 0 {vcc}
vcc2 vcc2 0 {vcc}
vcc3 vcc3 0 {vcc}
vdd  vdd  0 {vdd}

* ----------------------------------------------------------------------------
* Ring output: high level at VCC, 25 % edges, 400 ohm per side
* ----------------------------------------------------------------------------

vsp sp 0 dc {vcc-swing} ac 0.5 pulse({vcc-swing} {vcc} 0 {0.25*tin} {0.25*tin} {0.25*tin} {tin})
vsn sn 0 dc {vcc} ac -0.5 pulse({vcc} {vcc-swing} 0 {0.25*tin} {0.25*tin} {0.25*tin} {tin})
rsp sp ckp {rsrc}
rsn sn ckn {rsrc}

* ----------------------------------------------------------------------------
* Chain with estimated wires
* ----------------------------------------------------------------------------

x1  ckp ckn q1p q1n vcc1 0 cml_div2
cw1 q1p 0 5f
cw2 q1n 0 5f
x2  q1p q1n q2p q2n vcc2 0 cml_div2
cw3 q2p 0 5f
cw4 q2n 0 5f
x3  q2p q2n out vcc3 vdd 0 cml2cmos

* Counter on its own supply, dividing by 6. Its supply ramps from zero, as
* the operating point of a TSPC stage with its clock high often fails to
* converge at the slow and fast corners.
vddc vddc 0 pwl(0 0 0.5n {vdd})
cck  out 0 3f
x4   out 0 0 fb vddc 0 tspc_div678
cfb  fb 0 20f

* The dividers have no reset, and their symmetric operating point can hold
* for several cycles in a noiseless run. A short current kick at the start
* tips both into one state.
ik1 q1p 0 pulse(0 50u 0 10p 10p 100p 1)
ik2 q2p 0 pulse(0 50u 0 10p 10p 100p 1)

.control
set noaskquit

* ----------------------------------------------------------------------------
* Frequency plan
* ----------------------------------------------------------------------------

* The five named points are run first. The search then steps up by 2.5 GHz
* from 5 GHz, and by 0.5 GHz above the last pass, and stops at the first
* frequency where either divider fails. It ends at 10 GHz to save time, and
* fmax_capped is 1 when the dividers still worked there.
set labels = ( f1p0 f2p4 f3p2 f4p0 f4p5 )
compose named values 1.0e9 2.4e9 3.2e9 4.0e9 4.5e9
let settle  = 8
let cycles  = 20
let coarse  = 2.5e9
let fine    = 0.5e9
let limit   = 10e9

let k       = 0
let mode    = 0
let passing = 1
let fmax    = 0
let ceiling = limit
let tries   = 0
let done    = 0
let f       = named[0]

while done eq 0

* ----------------------------------------------------------------------------
* One frequency
* ----------------------------------------------------------------------------

  alterparam fin = $&f
  reset
  let tin   = 1/f
  let tstep = tin/64
  let tstop = tin*(settle + cycles)
  let t0    = tin*settle
  tran $&tstep $&tstop 0 $&tstep
  linearize v(q1p) v(q1n) v(q2p) v(q2n) v(out) v(vdd) v(vcc1) i(vcc1) i(vcc2)

  let n        = length(time)
  let complete = vecmin(v(q1p)) gt 1
  let times    = time[1,n-1]
  let window   = times ge t0
  let span     = mean(window)*(n-1)
  let diff1    = v(q1p) - v(q1n)
  let diff2    = v(q2p) - v(q2n)
  let diff3    = v(out) - v(vdd)[0]/2

* Rising crossings inside the window
  let rise1  = (((diff1[1,n-1] gt 0) - (diff1[0,n-2] gt 0)) gt 0) * window
  let rise2  = (((diff2[1,n-1] gt 0) - (diff2[0,n-2] gt 0)) gt 0) * window
  let rise3  = (((diff3[1,n-1] gt 0) - (diff3[0,n-2] gt 0)) gt 0) * window
  let count1 = mean(rise1)*(n-1)
  let count2 = mean(rise2)*(n-1)
  let count3 = mean(rise3)*(n-1)

* Mean output period in input periods
  let ratio1 = 0
  let ratio2 = 0
  if count1 gt 1
    let ratio1 = (vecmax(rise1*times) - vecmin(rise1*times + (1 - rise1)))/(count1 - 1)/tin
  end
  if count2 gt 1
    let ratio2 = (vecmax(rise2*times) - vecmin(rise2*times + (1 - rise2)))/(count2 - 1)/tin
  end

* Smaller of the two differential peaks
  let high1  = vecmax(diff1[1,n-1]*window)
  let low1   = -vecmin(diff1[1,n-1]*window)
  let high2  = vecmax(diff2[1,n-1]*window)
  let low2   = -vecmin(diff2[1,n-1]*window)
  let swing1 = (high1 + low1 - abs(high1 - low1))/2
  let swing2 = (high2 + low2 - abs(high2 - low2))/2

  let dividers_ok = complete and (count1 eq cycles/2) and (count2 eq cycles/4)
  let dividers_ok = dividers_ok and (abs(ratio1 - 2) lt 0.01) and (abs(ratio2 - 4) lt 0.02)
  let dividers_ok = dividers_ok and (swing1 gt 0.15) and (swing2 gt 0.15)
  let chain_ok    = dividers_ok and (count3 eq cycles/4)

  let power1 = -1e3*v(vcc1)[0]*mean(i(vcc1)[1,n-1]*window)*(n-1)/span
  let power2 = -1e3*v(vcc1)[0]*mean(i(vcc2)[1,n-1]*window)*(n-1)/span

* ----------------------------------------------------------------------------
* Named points, then the search
* ----------------------------------------------------------------------------

  if mode eq 0
    let k = k + 1
    let q1_ratio_$labels[$&k]  = ratio1
    let q2_ratio_$labels[$&k]  = ratio2
    let q1_edges_$labels[$&k]  = count1
    let q2_edges_$labels[$&k]  = count2
    let out_edges_$labels[$&k] = count3
    let divides_$labels[$&k]   = chain_ok
    print q1_ratio_$labels[$&k] q2_ratio_$labels[$&k]
    print q1_edges_$labels[$&k] q2_edges_$labels[$&k] out_edges_$labels[$&k]
    print divides_$labels[$&k]
    if passing and dividers_ok
      let fmax = f
    else
      let passing = 0
    end
    if f eq 3.2e9
      let power_mw  = power1
      let power2_mw = power2
      print power_mw power2_mw
    end
    if k lt length(named)
      let f = named[k]
    else
      let mode = 1
      let f    = 5e9
      if passing eq 0
        let done = 1
      end
    end
  else
    let tries = tries + 1
    let sweep_ghz_$&tries = f/1e9
    let sweep_ok_$&tries  = dividers_ok
    print sweep_ghz_$&tries sweep_ok_$&tries
    if dividers_ok
      let fmax = f
      if mode eq 1
        let f = f + coarse
      else
        let f = f + fine
      end
      if f gt ceiling
        let done = 1
      end
    else
      if mode eq 1
        let mode    = 2
        let ceiling = f - fine
        let f       = fmax + fine
      else
        let done = 1
      end
    end
  end

  destroy all
end

let fmax_ghz    = fmax/1e9
let fmax_capped = fmax ge limit
print fmax_ghz fmax_capped

* ----------------------------------------------------------------------------
* Input capacitance at the operating point, one side
* ----------------------------------------------------------------------------

ac lin 1 3.2e9 3.2e9
let cin_ff = 1e15*imag(-i(vsp)/v(ckp))/(2*pi*real(frequency))
print cin_ff
.endc

.end
