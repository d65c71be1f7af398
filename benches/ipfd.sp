Interleaved PFD bench
* ============================================================================
* ipfd.sp   Phase sweep, reset pulse and release of the PFDs
* ============================================================================

.param plain = 0

* ----------------------------------------------------------------------------
* Cell under test
* ----------------------------------------------------------------------------

* Only one cell is built in each run, to halve the run time.
.if (plain == 0)
xdut     REF FB RSTN UP UPB DN DNB vdd_cell 0 ipfd
.else
xdut     REF FB RSTN UP UPB DN DNB vdd_cell 0 pfd_plain
.endif

.control

* ----------------------------------------------------------------------------
* Sweep settings
* ----------------------------------------------------------------------------

* Negative values go in parentheses, since compose reads "a -b" as a
* difference and merges the two.
compose phases values (-3e-9) (-1e-9) (-60e-12) (-50e-12) (-40e-12) (-30e-12) (-20e-12) (-10e-12) 0 10e-12 20e-12 30e-12 40e-12 50e-12 60e-12 1e-9 3e-9
compose plainph values 0 20e-12 1e-9
let nphase = length(phases)
let nrun   = nphase + length(plainph)
let period = 10e-9
let tfirst = 5e-9
let tstop  = 25e-9
let ncmp   = 2

* Results are made here, before the first run. A vector made after a run
* belongs to that run's plot and is gone once the next run starts.
let up_w     = 0*phases
let dn_w     = 0*phases
let up_plain = 0*plainph
let dn_plain = 0*plainph
let width    = 0*vector(2)
let trst     = 0
let rstlow   = 0
let offrise  = 0
let offfall  = 0
let delrise  = 0
let delfall  = 0
let skew     = 0
let power    = 0
let trstp    = 0
let powerp   = 0

* ----------------------------------------------------------------------------
* Phase sweep, ipfd first and pfd_plain after it
* ----------------------------------------------------------------------------

let n = 0
while n < nrun
  let isplain = n ge nphase
  if isplain
    let ph = plainph[n - nphase]
    alterparam plain = 1
  else
    let ph = phases[n]
    alterparam plain = 0
  end
  alterparam phase = $&ph
  reset

  * Only the lock point runs on for a whole cycle of the halves. The other
  * phases stop at 20.5 ns, 1.1 ns after the end of the last pulse they read
  * on the extracted PFD at ss.
  let tend = tstop - 4.5e-9*(ph ne 0)
  tran 1p $&tend 0 200p uic

  * widths at half supply, comparison by comparison
  let half = v(vdd)[0]/2
  let wu   = 0
  let wd   = 0
  let k = 0
  while k < ncmp
    let t0  = tfirst + k*period - 4e-9
    let win = (time gt t0)*(time lt t0 + period)
    let width[0] = 0
    let width[1] = 0
    if vecmax(v(UP)*win) > half
      meas tran ra when v(UP)=$&half rise=1 td=$&t0 > /dev/null
      meas tran fa when v(UP)=$&half fall=1 td=$&t0 > /dev/null
      let width[0] = fa - ra
    end
    if vecmax(v(DN)*win) > half
      meas tran rb when v(DN)=$&half rise=1 td=$&t0 > /dev/null
      meas tran fb when v(DN)=$&half fall=1 td=$&t0 > /dev/null
      let width[1] = fb - rb
    end
    let wu = wu + width[0]/ncmp
    let wd = wd + width[1]/ncmp

    * reset pulse and the delay and offset of each half
    if ph = 0
      meas tran rm when v(xdut.up_merged)=$&half rise=1 td=$&t0 > /dev/null
      meas tran fm when v(xdut.up_merged)=$&half fall=1 td=$&t0 > /dev/null
      if isplain
        let trstp[0] = trstp + (fm - rm)/ncmp
      else
        let trst[0] = trst + (fm - rm)/ncmp
        meas tran rr when v(REF)=$&half rise=1 td=$&t0 > /dev/null
        if k = 0
          let offrise[0] = (width[0] - width[1])/2
          let delrise[0] = ra - rr
        else
          let offfall[0] = (width[0] - width[1])/2
          let delfall[0] = ra - rr
        end
      end
    end
    let k = k + 1
  end

  if isplain
    let up_plain[n - nphase] = wu
    let dn_plain[n - nphase] = wd
  else
    let up_w[n] = wu
    let dn_w[n] = wd
  end

  * supply power over a whole cycle of the halves, reset low time, skew
  if ph = 0
    meas tran iavg avg i(vcell) from=4e-9 to=24e-9 > /dev/null
    if isplain
      let powerp[0] = iavg*2*half
    else
      let power[0] = iavg*2*half
      meas tran lr1 when v(xdut.reset_rise_b)=$&half fall=1 td=4e-9 > /dev/null
      meas tran lr2 when v(xdut.reset_rise_b)=$&half rise=1 td=4e-9 > /dev/null
      meas tran lf1 when v(xdut.reset_fall_b)=$&half fall=1 td=14e-9 > /dev/null
      meas tran lf2 when v(xdut.reset_fall_b)=$&half rise=1 td=14e-9 > /dev/null
      let rstlow[0] = (lr2 - lr1 + lf2 - lf1)/2
      meas tran ur when v(UP)=$&half  rise=1 td=14e-9 > /dev/null
      meas tran uf when v(UP)=$&half  fall=1 td=14e-9 > /dev/null
      meas tran br when v(UPB)=$&half rise=1 td=14e-9 > /dev/null
      meas tran bf when v(UPB)=$&half fall=1 td=14e-9 > /dev/null
      meas tran dr when v(DN)=$&half  rise=1 td=14e-9 > /dev/null
      meas tran df when v(DN)=$&half  fall=1 td=14e-9 > /dev/null
      meas tran cr when v(DNB)=$&half rise=1 td=14e-9 > /dev/null
      meas tran cf when v(DNB)=$&half fall=1 td=14e-9 > /dev/null
      let sk = 0*vector(4)
      let sk[0] = abs(ur - bf)
      let sk[1] = abs(uf - br)
      let sk[2] = abs(dr - cf)
      let sk[3] = abs(df - cr)
      let skew[0] = vecmax(sk)
    end
  end
  let n = n + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let td    = (up_w[8] + dn_w[8])/2
let tdp   = (up_plain[0] + dn_plain[0])/2
let inner = abs(phases) lt 100e-12
let near  = abs(phases) lt 25e-12

* ideal UP - DN: twice the phase inside t_d, phase plus t_d outside
let ideal = 2*phases
let j = 0
while j < nphase
  let p = phases[j]
  if abs(p) > td
    let ideal[j] = p + td*p/abs(p)
  end
  let j = j + 1
end
let err = abs(up_w - dn_w - ideal)

let j = 0
while j < nphase
  let tag  = abs(phases[j])*1e12
  let u_ps = up_w[j]*1e12
  let d_ps = dn_w[j]*1e12
  let x_ps = u_ps - d_ps
  if phases[j] < 0
    echo "up_ps_m$&tag = $&u_ps"
    echo "dn_ps_m$&tag = $&d_ps"
    echo "updn_ps_m$&tag = $&x_ps"
  else
    echo "up_ps_p$&tag = $&u_ps"
    echo "dn_ps_p$&tag = $&d_ps"
    echo "updn_ps_p$&tag = $&x_ps"
  end
  let j = j + 1
end

let td_ps                  = td*1e12
let trst_ps                = trst*1e12
let reset_low_ps           = rstlow*1e12
let trst_over_td           = trst/td
let gain_inner             = mean((up_w - dn_w)*phases*near)/mean(phases*phases*near)
let linear_error_ps        = vecmax(err*inner)*1e12
let outside_error_ps       = vecmax(err*(1 - inner))*1e12
let half_offset_ps         = (offrise - offfall)*1e12
let half_delay_ps          = (delrise - delfall)*1e12
let ref_to_up_ps           = delrise*1e12
let cross_skew_ps          = skew*1e12
let power_mw               = power*1e3
let plain_td_ps            = tdp*1e12
let plain_trst_ps          = trstp*1e12
let plain_gain_inner       = (up_plain[1] - dn_plain[1] - up_plain[0] + dn_plain[0])/20e-12
let plain_outside_error_ps = abs(up_plain[2] - dn_plain[2] - 1e-9 - tdp)*1e12
let plain_power_mw         = powerp*1e3

echo "td_ps = $&td_ps"
echo "trst_ps = $&trst_ps"
echo "reset_low_ps = $&reset_low_ps"
echo "trst_over_td = $&trst_over_td"
echo "gain_inner = $&gain_inner"
echo "linear_error_ps = $&linear_error_ps"
echo "outside_error_ps = $&outside_error_ps"
echo "half_offset_ps = $&half_offset_ps"
echo "half_delay_ps = $&half_delay_ps"
echo "ref_to_up_ps = $&ref_to_up_ps"
echo "cross_skew_ps = $&cross_skew_ps"
echo "power_mw = $&power_mw"
echo "plain_td_ps = $&plain_td_ps"
echo "plain_trst_ps = $&plain_trst_ps"
echo "plain_gain_inner = $&plain_gain_inner"
echo "plain_outside_error_ps = $&plain_outside_error_ps"
echo "plain_power_mw = $&plain_power_mw"

* ipfd at the lock point again for the release case
alterparam plain = 0
alterparam phase = 0
.endc

* ----------------------------------------------------------------------------
* Fixture and release case
* ----------------------------------------------------------------------------

.include benches/pfd_release.sp

.end
