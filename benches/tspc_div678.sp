tspc_div678 testbench
* ============================================================================
* tspc_div678.sp   Division, delay and power of the TSPC counter
* ============================================================================

.param fck=700e6 sel0=0 sel1=0 swing=0.35
.options method=trap

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------

* The counter supply and NSEL ramp from zero so that every case starts from
* its own power-up state. The converter and the load run from a separate
* supply to keep their current out of the measured power.
Vdut   vdut   0  PWL(0 0 2n {vdd})
Vaux   vaux   0  {vdd}
Vsel0  nsel0  0  PWL(0 0 2n {vdd*sel0})
Vsel1  nsel1  0  PWL(0 0 2n {vdd*sel1})

* ----------------------------------------------------------------------------
* Clock from the CML-to-CMOS converter
* ----------------------------------------------------------------------------

* The second CML divider is stood in for by 350 mV sine waves through its
* load resistance. Sine sources start at their mean, so the converter's
* AC coupling begins at its operating point.
Vcc    vcc    0  {vcc}
Vinp   sp     0  SIN({vcc-swing/2} {swing/2} {fck} 0 0 0)
Vinn   sn     0  SIN({vcc-swing/2} {swing/2} {fck} 0 0 180)
Rinp   sp     inp  400
Rinn   sn     inn  400
Cinp   inp    0  5f
Cinn   inn    0  5f
xconv  inp inn ck vcc vaux 0 cml2cmos

* ----------------------------------------------------------------------------
* Counter and its load
* ----------------------------------------------------------------------------

xdut   ck nsel0 nsel1 fb vdut 0 tspc_div678

* PFD divide-by-2 flop and the estimated upper wire load
xload  fbq fbqn fb fbqn vaux vaux 0 sg13g2_dfrbp_1
Cwire  fb 0 20f

.control

* ----------------------------------------------------------------------------
* Cases and checks
* ----------------------------------------------------------------------------

set noaskquit
let fmax = 0
let failed = 0

* NSEL 0 to 2 at 700 MHz, 1.2 GHz and 1.58 GHz, 0 and 3 at 300 MHz, 1 at
* 2 GHz. NSEL = 3 decodes like 2, so it stands in for 2 at 300 MHz. fmax_ghz
* is the highest of these frequencies up to which every case divides
* correctly. 1.58 GHz is the ring's reach at ff over four, with 10 % margin.
foreach f 300e6 700e6 1.2e9 1.58e9 2.0e9
  let tag = $f / 1e6
  let tck = 1 / $f
  let allok = 1

  foreach sel 0 1 2 3
    let todo = 0
    if $f eq 300e6
      let todo = ($sel eq 0) | ($sel eq 3)
    else
      let todo = $sel lt 3
    end
    if $f gt 1.58e9
      let todo = ($sel eq 1) & (failed eq 0)
    end

    if todo
      let bit1 = floor($sel / 2)
      let bit0 = $sel - 2 * bit1
      let nexp = 6 + bit0 + 2 * bit1 - bit0 * bit1
      alterparam fck = $f
      alterparam sel0 = $&bit0
      alterparam sel1 = $&bit1
      reset

      * ramp, start-up, then five periods
      let tstep = tck / 200
      let tstop = 2e-9 + (6 * nexp + 12) * tck
      let tmax = tck / 50
      tran $&tstep $&tstop 0 $&tmax
      linearize v(fb) v(ck) v(vdut) i(vdut)

      * rising edges of FB and CK
      let n = length(time)
      let dt = time[1] - time[0]
      let vsup = v(vdut)[n - 1]
      let th = vsup / 2
      let fb = v(fb)
      let ck = v(ck)
      let fbup = (fb[1, n - 1] gt th) * (fb[0, n - 2] le th)
      let ckup = (ck[1, n - 1] gt th) * (ck[0, n - 2] le th)
      let fbcount = avg(fbup) * (vector(n - 1) + 1)
      let ckcount = avg(ckup) * (vector(n - 1) + 1)
      let edges = floor(fbcount[n - 2] + 0.5)

      * Periods are counted in CK edges from 10 CK periods after the ramp on.
      * The delay runs from the last CK edge to each FB edge.
      let first = floor(fbcount[floor((2e-9 + 10 * tck) / dt)] + 0.5) + 1
      let ratio = 0
      let spread = 99
      let delay = 0
      let power = 0
      if edges ge first + 5
        let pmin = 1e9
        let pmax = 0
        let k = first
        while k le edges
          let ik = floor(mean(fbcount lt (k - 0.5)) * (n - 1) + 0.5)
          let tk = time[ik] + dt * (th - fb[ik]) / (fb[ik + 1] - fb[ik])
          let m = floor(ckcount[ik] + 0.5)
          let im = floor(mean(ckcount lt (m - 0.5)) * (n - 1) + 0.5)
          let tm = time[im] + dt * (th - ck[im]) / (ck[im + 1] - ck[im])
          let delay = delay + (tk - tm) / (edges - first + 1)
          if k eq first
            let mfirst = m
            let ifirst = ik
          else
            let period = m - mprev
            if period lt pmin
              let pmin = period
            end
            if period gt pmax
              let pmax = period
            end
          end
          let mprev = m
          let k = k + 1
        end
        let ratio = (mprev - mfirst) / (edges - first)
        let spread = pmax - pmin
        let power = -mean(i(vdut)[ifirst, ik]) * vsup * 1e3
      end
      if (ratio ne nexp) | (spread ne 0)
        let allok = 0
      end

      if $f le 1.58e9
        echo "ratio_n{$sel}_$&tag = $&ratio"
        echo "spread_n{$sel}_$&tag = $&spread"
      end
      if $f eq 700e6
        let delay = nint(delay * 1e13) / 10
        echo "delay_n{$sel}_ps = $&delay"
        echo "power_n{$sel}_mw = $&power"
      end
      destroy all
    end
  end

  if failed eq 0
    if allok
      let fmax = $f / 1e9
    else
      let failed = 1
    end
  end
end

echo "fmax_ghz = $&fmax"
.endc
