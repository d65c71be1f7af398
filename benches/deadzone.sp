* ============================================================================
* deadzone.sp   Net pump charge against phase error
* ============================================================================

.include ../spice/pump_core.sp
.param phase=0
.csparam half={vdd / 2}

* Slight damping and a 1 TOhm node shunt, as in the pump bench. The
* operating point skips the first plain iteration, which fails at ss after
* minutes, and starts with gmin stepping, which finds it in 5 to 11 s at tt,
* ss and ff, also with the ring bias's aux branch doubled; source stepping
* alone failed there at tt.
.option method=trap xmu=0.49 rshunt=1e12 noopiter

* supplies; the bench's own drivers sit on vddb, off the IP's power
vcc  vcc  0 {vcc}
vdd  vdd  0 {vdd}
vddb vddb 0 {vdd}

* reference and feedback through pad drivers
vref   ref_src 0 pulse(0 {vdd} 10n 80p 80p 4.92n 10n)
vfb    fb_src  0 pulse(0 {vdd} {10n + phase} 80p 80p 4.92n 10n)
rref   ref_src ref_in 200
rfb    fb_src  fb_in  200
xrefin ref ref_in vddb 0 sg13g2_buf_4
xfbin  fb  fb_in  vddb 0 sg13g2_buf_4

* release after the preset, as the sequencer does
venable enable_src 0 pwl(0 0 5n 0 5.1n {vdd})
renable enable_src enable 1k
vpreset preset_src 0 pwl(0 {vcc} 3n {vcc} 3.1n 0)
rpreset preset_src preset 1k

* band 8 and the nominal pump trim, at VCC levels
vband b3 0 {vcc}
vtrim t2 0 {vcc}

* detector, pumps and the ring bias that loads them
xpfd  ref fb enable up upb dn dnb vdd 0 ipfd
xpump up upb dn dnb ibm iba 0 0 t2 vctrl vz vmid preset vcc vdd 0 pump_core
xbias vctrl vz 0 0 0 b3 vpl vbt vmid ibm iba vcc 0 vco_bias

* The three stages load VPL and VBT as in the ring. Each has both inputs on
* its own output, so it sits at its balanced point and does not oscillate,
* which keeps the sweep short.
xstage1 s1p s1p s1p s1n vpl vbt vcc 0 vco_stage
xstage2 s2p s2p s2p s2n vpl vbt vcc 0 vco_stage
xstage3 s3p s3p s3p s3n vpl vbt vcc 0 vco_stage

* With the detector and pumps attached the bias reference's operating point
* does not converge from zero; the filter starts at the middle of the window,
* where the preset puts it anyway.
.ic v(vctrl)={(vcc - 0.1) / 2} v(vz)={(vcc - 0.1) / 2}

* A 20 ps step moves the 5 ps point by 0.16 fC and the REF to UP delay by 6 ps.
.tran 5p 28.2n 0 10p
* Net charge of the comparisons at 10 and 20 ns, read on C1 (40 pF).
.control
foreach step -60 -55 -50 -45 -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60
  let phase_s = $step * 1e-12
  alterparam phase = $&phase_s
  reset
  run
  meas tran before find v(vctrl) at=8n
  meas tran after find v(vctrl) at=28n
  let charge_fc = 40e-12 * (after - before) / 2 * 1e15
  echo "DEADZONE phase_ps=$step charge_fc=$&charge_fc"
end

* REF to UP delay and UP width of the last run, with FB 60 ps late
meas tran ref_rise when v(ref)=$&half rise=1 from=9n
meas tran up_rise when v(up)=$&half rise=1 from=9n
meas tran up_fall when v(up)=$&half fall=1 from=9n
let delay_ps = (up_rise - ref_rise) * 1e12
let width_ps = (up_fall - up_rise) * 1e12
echo "DETECTOR delay_ps=$&delay_ps up_width_ps=$&width_ps"
.endc
