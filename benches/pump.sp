pump bench
* ============================================================================
* pump.sp   Charge pump and loop filter bench
* ============================================================================

.param vdd=1.2 vcc=3.3
.param vmid={(vcc-0.1)/2} vlow=0.8 vtop={vcc-0.9}
.csparam vddc={vdd} vccc={vcc} vmidc={vmid} vlowc={vlow} vtopc={vtop}

.include spice/pump_core.sp

* The kit resistors carry a thermal node that floats without a shunt and
* stalls the operating point. Plain trapezoidal integration rings on the
* quiet bias nodes of the ring bias; a slight damping (xmu) keeps it trap
* and cuts the run time by a fifth.
.option rshunt=1e12 xmu=0.49

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vcc   VCC   0 {vcc}
vdd   VDD   0 {vdd}
vccb  VCCB  0 {vcc}
vddd  VDDD  0 {vdd}

* ----------------------------------------------------------------------------
* Ring bias with its stage loads
* ----------------------------------------------------------------------------

* band 8, the code after reset
vb0   B0 0 0
vb1   B1 0 0
vb2   B2 0 0
vb3   B3 0 {vcc}

xbias VCTRL VZ B0 B1 B2 B3 VPL VBT VMID ibm_s iba_s VCCB 0 vco_bias
vibm  IBM ibm_s 0
viba  IBA iba_s 0

* Three ring stages load VPL and VBT. Each has both inputs on its own
* output, so it sits at its balanced point and does not oscillate.
xs1   s1p s1p s1p s1n VPL VBT VCCB 0 vco_stage
xs2   s2p s2p s2p s2n VPL VBT VCCB 0 vco_stage
xs3   s3p s3p s3p s3n VPL VBT VCCB 0 vco_stage

* ----------------------------------------------------------------------------
* UP and DN drivers
* ----------------------------------------------------------------------------

* A pulse starts 1 ns into every 10 ns period; widths are 50 % widths of the
* sources. DN alone sweeps its width over periods 0 to 25, both carry
* 120 ps over periods 26 to 43 (lock), and UP alone sweeps periods
* 44 to 69. DN goes first because the UP mirror keeps delivering a
* small recovery current for tens of ns after its last pulse.
vsu   su 0 dc 0 pwl(0 0
* both, 120 ps
+ 261.000n 0 261.030n {vdd} 261.120n {vdd} 261.150n 0
+ 271.000n 0 271.030n {vdd} 271.120n {vdd} 271.150n 0
+ 281.000n 0 281.030n {vdd} 281.120n {vdd} 281.150n 0
+ 291.000n 0 291.030n {vdd} 291.120n {vdd} 291.150n 0
+ 301.000n 0 301.030n {vdd} 301.120n {vdd} 301.150n 0
+ 311.000n 0 311.030n {vdd} 311.120n {vdd} 311.150n 0
+ 321.000n 0 321.030n {vdd} 321.120n {vdd} 321.150n 0
+ 331.000n 0 331.030n {vdd} 331.120n {vdd} 331.150n 0
+ 341.000n 0 341.030n {vdd} 341.120n {vdd} 341.150n 0
+ 351.000n 0 351.030n {vdd} 351.120n {vdd} 351.150n 0
+ 361.000n 0 361.030n {vdd} 361.120n {vdd} 361.150n 0
+ 371.000n 0 371.030n {vdd} 371.120n {vdd} 371.150n 0
+ 381.000n 0 381.030n {vdd} 381.120n {vdd} 381.150n 0
+ 391.000n 0 391.030n {vdd} 391.120n {vdd} 391.150n 0
+ 401.000n 0 401.030n {vdd} 401.120n {vdd} 401.150n 0
+ 411.000n 0 411.030n {vdd} 411.120n {vdd} 411.150n 0
+ 421.000n 0 421.030n {vdd} 421.120n {vdd} 421.150n 0
+ 431.000n 0 431.030n {vdd} 431.120n {vdd} 431.150n 0
* UP alone, 300 ps
+ 441.000n 0 441.030n {vdd} 441.300n {vdd} 441.330n 0
+ 451.000n 0 451.030n {vdd} 451.300n {vdd} 451.330n 0
+ 461.000n 0 461.030n {vdd} 461.300n {vdd} 461.330n 0
+ 471.000n 0 471.030n {vdd} 471.300n {vdd} 471.330n 0
+ 481.000n 0 481.030n {vdd} 481.300n {vdd} 481.330n 0
* UP alone, 200 ps
+ 491.000n 0 491.030n {vdd} 491.200n {vdd} 491.230n 0
+ 501.000n 0 501.030n {vdd} 501.200n {vdd} 501.230n 0
+ 511.000n 0 511.030n {vdd} 511.200n {vdd} 511.230n 0
* UP alone, 150 ps
+ 521.000n 0 521.030n {vdd} 521.150n {vdd} 521.180n 0
+ 531.000n 0 531.030n {vdd} 531.150n {vdd} 531.180n 0
+ 541.000n 0 541.030n {vdd} 541.150n {vdd} 541.180n 0
* UP alone, 120 ps
+ 551.000n 0 551.030n {vdd} 551.120n {vdd} 551.150n 0
+ 561.000n 0 561.030n {vdd} 561.120n {vdd} 561.150n 0
+ 571.000n 0 571.030n {vdd} 571.120n {vdd} 571.150n 0
* UP alone, 100 ps
+ 581.000n 0 581.030n {vdd} 581.100n {vdd} 581.130n 0
+ 591.000n 0 591.030n {vdd} 591.100n {vdd} 591.130n 0
+ 601.000n 0 601.030n {vdd} 601.100n {vdd} 601.130n 0
* UP alone, 80 ps
+ 611.000n 0 611.030n {vdd} 611.080n {vdd} 611.110n 0
+ 621.000n 0 621.030n {vdd} 621.080n {vdd} 621.110n 0
+ 631.000n 0 631.030n {vdd} 631.080n {vdd} 631.110n 0
* UP alone, 60 ps
+ 641.000n 0 641.030n {vdd} 641.060n {vdd} 641.090n 0
+ 651.000n 0 651.030n {vdd} 651.060n {vdd} 651.090n 0
+ 661.000n 0 661.030n {vdd} 661.060n {vdd} 661.090n 0
* UP alone, 40 ps
+ 671.000n 0 671.030n {vdd} 671.040n {vdd} 671.070n 0
+ 681.000n 0 681.030n {vdd} 681.040n {vdd} 681.070n 0
+ 691.000n 0 691.030n {vdd} 691.040n {vdd} 691.070n 0
+ )

vsd   sd 0 dc 0 pwl(0 0
* DN alone, 300 ps
+ 1.000n 0 1.030n {vdd} 1.300n {vdd} 1.330n 0
+ 11.000n 0 11.030n {vdd} 11.300n {vdd} 11.330n 0
+ 21.000n 0 21.030n {vdd} 21.300n {vdd} 21.330n 0
+ 31.000n 0 31.030n {vdd} 31.300n {vdd} 31.330n 0
+ 41.000n 0 41.030n {vdd} 41.300n {vdd} 41.330n 0
* DN alone, 200 ps
+ 51.000n 0 51.030n {vdd} 51.200n {vdd} 51.230n 0
+ 61.000n 0 61.030n {vdd} 61.200n {vdd} 61.230n 0
+ 71.000n 0 71.030n {vdd} 71.200n {vdd} 71.230n 0
* DN alone, 150 ps
+ 81.000n 0 81.030n {vdd} 81.150n {vdd} 81.180n 0
+ 91.000n 0 91.030n {vdd} 91.150n {vdd} 91.180n 0
+ 101.000n 0 101.030n {vdd} 101.150n {vdd} 101.180n 0
* DN alone, 120 ps
+ 111.000n 0 111.030n {vdd} 111.120n {vdd} 111.150n 0
+ 121.000n 0 121.030n {vdd} 121.120n {vdd} 121.150n 0
+ 131.000n 0 131.030n {vdd} 131.120n {vdd} 131.150n 0
* DN alone, 100 ps
+ 141.000n 0 141.030n {vdd} 141.100n {vdd} 141.130n 0
+ 151.000n 0 151.030n {vdd} 151.100n {vdd} 151.130n 0
+ 161.000n 0 161.030n {vdd} 161.100n {vdd} 161.130n 0
* DN alone, 80 ps
+ 171.000n 0 171.030n {vdd} 171.080n {vdd} 171.110n 0
+ 181.000n 0 181.030n {vdd} 181.080n {vdd} 181.110n 0
+ 191.000n 0 191.030n {vdd} 191.080n {vdd} 191.110n 0
* DN alone, 60 ps
+ 201.000n 0 201.030n {vdd} 201.060n {vdd} 201.090n 0
+ 211.000n 0 211.030n {vdd} 211.060n {vdd} 211.090n 0
+ 221.000n 0 221.030n {vdd} 221.060n {vdd} 221.090n 0
* DN alone, 40 ps
+ 231.000n 0 231.030n {vdd} 231.040n {vdd} 231.070n 0
+ 241.000n 0 241.030n {vdd} 241.040n {vdd} 241.070n 0
+ 251.000n 0 251.030n {vdd} 251.040n {vdd} 251.070n 0
* both, 120 ps
+ 261.000n 0 261.030n {vdd} 261.120n {vdd} 261.150n 0
+ 271.000n 0 271.030n {vdd} 271.120n {vdd} 271.150n 0
+ 281.000n 0 281.030n {vdd} 281.120n {vdd} 281.150n 0
+ 291.000n 0 291.030n {vdd} 291.120n {vdd} 291.150n 0
+ 301.000n 0 301.030n {vdd} 301.120n {vdd} 301.150n 0
+ 311.000n 0 311.030n {vdd} 311.120n {vdd} 311.150n 0
+ 321.000n 0 321.030n {vdd} 321.120n {vdd} 321.150n 0
+ 331.000n 0 331.030n {vdd} 331.120n {vdd} 331.150n 0
+ 341.000n 0 341.030n {vdd} 341.120n {vdd} 341.150n 0
+ 351.000n 0 351.030n {vdd} 351.120n {vdd} 351.150n 0
+ 361.000n 0 361.030n {vdd} 361.120n {vdd} 361.150n 0
+ 371.000n 0 371.030n {vdd} 371.120n {vdd} 371.150n 0
+ 381.000n 0 381.030n {vdd} 381.120n {vdd} 381.150n 0
+ 391.000n 0 391.030n {vdd} 391.120n {vdd} 391.150n 0
+ 401.000n 0 401.030n {vdd} 401.120n {vdd} 401.150n 0
+ 411.000n 0 411.030n {vdd} 411.120n {vdd} 411.150n 0
+ 421.000n 0 421.030n {vdd} 421.120n {vdd} 421.150n 0
+ 431.000n 0 431.030n {vdd} 431.120n {vdd} 431.150n 0
+ )

bsub  sub 0 v={vdd}-v(su)
bsdb  sdb 0 v={vdd}-v(sd)

xu1   u1  su  VDDD 0 sg13g2_inv_4
xu2   UP  u1  VDDD 0 sg13g2_inv_8
xu3   u2  sub VDDD 0 sg13g2_inv_4
xu4   UPB u2  VDDD 0 sg13g2_inv_8
xd1   d1  sd  VDDD 0 sg13g2_inv_4
xd2   DN  d1  VDDD 0 sg13g2_inv_8
xd3   d2  sdb VDDD 0 sg13g2_inv_4
xd4   DNB d2  VDDD 0 sg13g2_inv_8

* ----------------------------------------------------------------------------
* Pump core
* ----------------------------------------------------------------------------

* trim code 4
vt0   T0 0 0
vt1   T1 0 0
vt2   T2 0 {vcc}
vpr   PRESET 0 0

x1 UP UPB DN DNB IBM IBA T0 T1 T2 VCTRL VZ VMID PRESET VCC VDD 0 pump_core

* VCTRL and VZ are held by sources, the limit of a large capacitor, so the
* charge of a period is read from their currents. The 10 Ohm resistors damp
* the femtosecond mode of the MIM series resistance, which otherwise stalls
* the time step. VCTRL steps through the window during the lock periods,
* 4 ns after a pulse.
vhc   VCTRL hc1 0
rhc   hc1 hc 10
vlev  hc 0 dc {vmid} pwl(0 {vmid} 265n {vmid} 265.1n {vlow} 365n {vlow} 365.1n {vmid}
+ 405n {vmid} 405.1n {vtop} 445n {vtop} 445.1n {vmid})
vhz   VZ hz1 0
rhz   hz1 hz 10
vlz   hz 0 {vmid}

* ----------------------------------------------------------------------------
* Preset switches
* ----------------------------------------------------------------------------

* A second filter starts at 0 V. In a run of its own after the sweeps it is
* preset from 10 ns and released at 410 ns, loading the VMID of the ring
* bias like the first preset after power-up. The vco_bias inputs on it are
* estimated at 200 fF.
vps   ps0 0 dc 0 pwl(0 0 1u 0)
xp1   ps1 ps0 VCCB 0 psdrv
xp2   PRESET2 ps1 VCCB 0 psdrv
x2    VCTRL2 VZ2 VMID PRESET2 VCC 0 loop_filter
xlc   VCTRL2 0 cparasitic C=200f
xlz   VZ2 0 cparasitic C=200f
.ic v(VCTRL2)=0 v(VZ2)=0

* open switches held at both ends of the window
vl3   l3 0 {vlow}
vl4   l4 0 {vtop}
rl3   l3 VCTRL3 10k
rl4   l4 VCTRL4 10k
x3    VCTRL3 VMID VMID 0 VCC 0 loop_filter
x4    VCTRL4 VMID VMID 0 VCC 0 loop_filter

* hv inverter standing in for a level shifter output
.subckt psdrv y a vcc vss
xn y a vss vss sg13_hv_nmos w=1u l=0.45u m=1
xp y a vcc vcc sg13_hv_pmos w=2u l=0.4u m=1
.ends psdrv

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control

* results kept across analyses
let zidle = 0
let zup = 0
let zdn = 0
let ivcc = 0
let leak3 = 0
let leak4 = 0
let imain = 0
let iaux = 0
let levels = vector(3)
let levels[0] = $&vlowc
let levels[1] = $&vmidc
let levels[2] = $&vtopc
let iup = vector(3)
let idn = vector(3)
let iidle = vector(3)
let ib = vector(3)
let code = 0
let i0 = 0
let tup = vector(8)
let tdn = vector(8)

* ----- static currents at both ends and the centre of the window
let k = 0
foreach name low mid top
  let lv = levels[k]
  alter vlev dc = $&lv
  alter vsu dc = 0
  alter vsd dc = 0
  op
  let iidle[k] = i(vhc)
  let ib[k] = i(vibm)
  if k = 1
    let zidle = i(vhz)
    let ivcc = -i(vcc)
    let leak3 = i(vl3)
    let leak4 = i(vl4)
  end
  alter vsu dc = $&vddc
  op
  let iup[k] = i(vhc) - iidle[k]
  if k = 1
    let zup = i(vhz) - zidle
  end
  alter vsu dc = 0
  alter vsd dc = $&vddc
  op
  let idn[k] = iidle[k] - i(vhc)
  if k = 1
    let zdn = zidle - i(vhz)
  end
  let a = iup[k] * 1e6
  let b = idn[k] * 1e6
  let c = 200 * (iup[k] - idn[k]) / (iup[k] + idn[k])
  let d = ib[k] * 1e6
  echo "icp_up_ua_$name = $&a"
  echo "icp_dn_ua_$name = $&b"
  echo "mismatch_pct_$name = $&c"
  echo "ib_ua_$name = $&d"
  let k = k + 1
end
alter vsd dc = 0
alter vlev dc = $&vmidc

* ----- trim codes at the centre
while code < 8
  let b0 = (code - 2 * floor(code / 2)) * $&vccc
  let b1 = (floor(code / 2) - 2 * floor(code / 4)) * $&vccc
  let b2 = floor(code / 4) * $&vccc
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  op
  let i0 = i(vhc)
  alter vsu dc = $&vddc
  op
  let tup[code] = (i(vhc) - i0) * 1e6
  alter vsu dc = 0
  alter vsd dc = $&vddc
  op
  let tdn[code] = (i0 - i(vhc)) * 1e6
  alter vsd dc = 0
  let code = code + 1
end
let code = 0
while code < 8
  let a = tup[code]
  let b = tdn[code]
  echo "icp_up_ua_code$&code = $&a"
  echo "icp_dn_ua_code$&code = $&b"
  let code = code + 1
end
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $&vccc

let imain = (iup[1] + idn[1]) / 2
let iaux = (zup + zdn) / 2
* IB follows VCTRL, so the compliance of the pump is judged on Icp over IB.
let rr = iup / ib
let d = 100 * (vecmax(rr) - vecmin(rr)) / rr[1]
let rr = idn / ib
let e = 100 * (vecmax(rr) - vecmin(rr)) / rr[1]
let b = zup * 1e6
let c = zdn * 1e6
let f = ivcc * 1e6
let g = (iup[1] + idn[1]) / (2 * ib[1])
let h = iaux / imain
echo "icp_over_ib = $&g"
echo "aux_over_main = $&h"
echo "icp_aux_up_ua = $&b"
echo "icp_aux_dn_ua = $&c"
echo "up_window_span_pct = $&d"
echo "dn_window_span_pct = $&e"
echo "pump_vcc_ua = $&f"

* ----- one transient for the sweeps and the lock periods
save i(vhc) i(vhz) v(UP) v(UPB) v(DN) v(DNB)
* The step is capped at 19 ps rather than 20 ps: a cap that divides the
* 10 ns period lands the time grid on the pulse breakpoints, and at 181 ns
* the step then collapsed in the ring bias.
tran 5p 701n 0 19p

* running integrals of charge
let qc = integ(i(vhc))
let qz = integ(i(vhz) - zidle)
let npts = length(time)

* Input pulse widths are the times between crossings of the complementary
* pins, interpolated between time points.
let tt0 = time[0, npts - 2]
let tt1 = time[1, npts - 1]
let du0 = v(UP)[0, npts - 2] - v(UPB)[0, npts - 2]
let du1 = v(UP)[1, npts - 1] - v(UPB)[1, npts - 1]
let dd0 = v(DN)[0, npts - 2] - v(DNB)[0, npts - 2]
let dd1 = v(DN)[1, npts - 1] - v(DNB)[1, npts - 1]
let chu = (du1 gt 0) - (du0 gt 0)
let chd = (dd1 gt 0) - (dd0 gt 0)
let tcu = tt0 + (tt1 - tt0) * du0 / (du0 - du1 + (chu eq 0))
let tcd = tt0 + (tt1 - tt0) * dd0 / (dd0 - dd1 + (chd eq 0))
define widthup(ta, tb) -mean(chu * tcu * (tt0 ge ta) * (tt0 lt tb)) * (npts - 1)
define widthdn(ta, tb) -mean(chd * tcd * (tt0 ge ta) * (tt0 lt tb)) * (npts - 1)

* Period k is read from 0.5 ns before its pulse to 0.5 ns before the next.
* A pulse that reaches the pins at less than half its source width is a
* runt of the drivers; its ratio stays 0.
let nw = 8
let wx = vector(nw) * 0
let rup = vector(nw) * 0
let rdn = vector(nw) * 0
let raup = vector(nw) * 0
let radn = vector(nw) * 0
let settle = 0
compose last values 4 7 10 13 16 19 22 25
let j = 0
foreach w 300 200 150 120 100 80 60 40
  let kd = last[j]
  let ku = 44 + kd
  let n0 = floor(mean(time lt (ku * 10n - 9.5n)) * npts)
  let n1 = floor(mean(time lt (ku * 10n + 0.5n)) * npts)
  let n2 = floor(mean(time lt (ku * 10n + 10.5n)) * npts)
  let m1 = floor(mean(time lt (kd * 10n + 0.5n)) * npts)
  let m2 = floor(mean(time lt (kd * 10n + 10.5n)) * npts)
  let wu = widthup(ku * 10n + 0.5n, ku * 10n + 10.5n)
  let wd = widthdn(kd * 10n + 0.5n, kd * 10n + 10.5n)
  let qu = qc[n2] - qc[n1]
  let qd = qc[m1] - qc[m2]
  let wx[j] = (wu + wd) / 2
  let wsrc = $w * 1p
  if wu > wsrc / 2
    let rup[j] = qu / (iup[1] * wu)
    let raup[j] = (qz[n2] - qz[n1]) / (zup * wu)
  end
  if wd > wsrc / 2
    let rdn[j] = qd / (idn[1] * wd)
    let radn[j] = (qz[m1] - qz[m2]) / (zdn * wd)
  end
  let m0 = floor(mean(time lt (kd * 10n - 9.5n)) * npts)
  if j < 6
    let settle = max(settle, abs(1 - (qc[n1] - qc[n0]) / qu))
    let settle = max(settle, abs(1 - (qc[m0] - qc[m1]) / qd))
  end
  let a = wx[j] * 1e12
  let b = qu * 1e15
  let c = qd * 1e15
  let d = rup[j]
  let e = rdn[j]
  echo "width_ps_w$w = $&a"
  echo "q_up_fc_w$w = $&b"
  echo "q_dn_fc_w$w = $&c"
  echo "ratio_up_w$w = $&d"
  echo "ratio_dn_w$w = $&e"
  let j = j + 1
end
let a = settle * 100
echo "sweep_settling_pct = $&a"

* ----- narrowest width whose charge is within 5 % of I times width
foreach path rup rdn raup radn
  let r = $path
  let narrow = wx[nw - 1]
  let j = 1
  let done = 0
  while j < nw
    if done = 0
      if abs(r[j] - 1) > 0.05
        let e1 = abs(r[j - 1] - 1)
        let e2 = abs(r[j] - 1)
        let narrow = wx[j] + (wx[j - 1] - wx[j]) * (e2 - 0.05) / (e2 - e1)
        let done = 1
      end
    end
    let j = j + 1
  end
  let a = narrow * 1e12
  echo "narrowest_ps_$path = $&a"
end

* ----- lock: UP and DN both 120 ps, at the low end, the centre and the top
let kl = vector(3)
let kl[0] = 35
let kl[1] = 39
let kl[2] = 43
let k = 0
foreach name low mid top
  let n1 = floor(mean(time lt (kl[k] * 10n + 0.5n)) * npts)
  let n2 = floor(mean(time lt (kl[k] * 10n + 10.5n)) * npts)
  let q = qc[n2] - qc[n1]
  let a = q * 1e15
  let b = 2 * q / (iup[k] + idn[k]) * 1e12
  echo "qnet_fc_$name = $&a"
  echo "spe_ps_$name = $&b"
  if k = 1
    let wl = widthup(kl[k] * 10n + 0.5n, kl[k] * 10n + 10.5n)
    let mis = (iup[1] - idn[1]) * wl / imain
    let a = mis * 1e12
    let b = (q / imain - mis) * 1e12
    let c = (qz[n2] - qz[n1]) / iaux * 1e12
    let d = wl * 1e12
    echo "spe_mismatch_ps = $&a"
    echo "spe_injection_ps = $&b"
    echo "spe_aux_ps = $&c"
    echo "lock_width_ps = $&d"
  end
  let k = k + 1
end

* ----- preset settling, release step and leakage shift of the lock point
alter @vsu[pwl] = [ 0 0 1u 0 ]
alter @vsd[pwl] = [ 0 0 1u 0 ]
alter @vlev[pwl] = [ 0 $&vmidc 1u $&vmidc ]
alter @vps[pwl] = [ 0 0 10n 0 10.05n $&vccc 410n $&vccc 410.05n 0 ]
save v(VCTRL2) v(VZ2) v(VMID)
tran 100p 500n 0 1n
let npts = length(time)
let err = abs(v(VCTRL2) - v(VMID))
let bad = (err gt 1m) * (time lt 410n)
let a = vecmax(time * bad) * 1e9 - 10
echo "preset_settle_ns = $&a"
let n1 = floor(mean(time lt 410n - 1n) * npts)
let n2 = floor(mean(time lt 410n + 20n) * npts)
let a = (v(VCTRL2)[n2] - v(VCTRL2)[n1]) * 1e6
let dz = (v(VZ2) - v(VMID)) * (time gt 410n)
let b = vecmax(abs(dz)) * 1e3
echo "preset_step_vctrl_uv = $&a"
echo "preset_step_vz_mv = $&b"
let leak = vector(3)
let leak[0] = abs(iidle[0] + leak3)
let leak[1] = abs(iidle[1])
let leak[2] = abs(iidle[2] + leak4)
let a = leak3 * 1e12
let b = leak4 * 1e12
let c = vecmax(leak) * 1e12
let d = vecmax(leak) * 10n / imain * 1e12
echo "leak_switch_pa_low = $&a"
echo "leak_switch_pa_top = $&b"
echo "leak_vctrl_pa = $&c"
echo "leak_shift_ps = $&d"
.endc

.end
