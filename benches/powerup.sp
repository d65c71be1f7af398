* powerup bench: ring bias reference after supply ramps from zero
* ============================================================================
* powerup.sp   Ring bias start-up over supply ramps
* ============================================================================

.param ramp      = 1u
.param vcc_start = 0
.param vdd_start = 0

* Slight damping keeps trap from ringing on the quiet bias nodes, and
* rshunt ties the kit resistors' unused thermal nodes.
.option method=trap xmu=0.49 rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies from zero
* ----------------------------------------------------------------------------

vcc vcc 0 pwl(0 0 {vcc_start + 1n} 0 {vcc_start + 1n + ramp} {vcc})
vdd vdd 0 pwl(0 0 {vdd_start + 1n} 0 {vdd_start + 1n + ramp} {vdd})

* ----------------------------------------------------------------------------
* Reset state of the logic: band 8, trim 4, preset on, pumps off
* ----------------------------------------------------------------------------

* The static controls sit at their VCC levels through 1 kOhm. With the
* level shifters in their place, a 100 us VDD ramp flipped the band shifter
* slowly near 0.55 V of VDD, and the bipolar model stopped the run with a
* time step too small there.
rb0 b0      0   1k
rb1 b1      0   1k
rb2 b2      0   1k
rb3 b3      vcc 1k
rt0 t0      0   1k
rt1 t1      0   1k
rt2 t2      vcc 1k
rp  preseth vcc 1k

xhi high vdd 0 sg13g2_tiehi
xlo low  vdd 0 sg13g2_tielo

* UP and DN low, their complements high, from the detector's own drivers
xup  up  high vdd 0 sg13g2_inv_4
xupb upb low  vdd 0 sg13g2_inv_4
xdn  dn  high vdd 0 sg13g2_inv_4
xdnb dnb low  vdd 0 sg13g2_inv_4

* ----------------------------------------------------------------------------
* Ring bias with its loads
* ----------------------------------------------------------------------------

.include spice/pump_core.sp

xbias vctrl vz b0 b1 b2 b3 vpl vbt vmid ibm iba vcc 0 vco_bias
vibm  ibm ibm_pump 0
xpump up upb dn dnb ibm_pump iba t0 t1 t2 vctrl vz vmid preseth vcc vdd 0 pump_core

* Three stages load VPL and VBT. Each has its inputs on its own outputs,
* so it holds its balanced point and the long runs need no ring steps.
xstage1 s1n s1p s1p s1n vpl vbt vcc 0 vco_stage
xstage2 s2n s2p s2p s2n vpl vbt vcc 0 vco_stage
xstage3 s3n s3p s3p s3n vpl vbt vcc 0 vco_stage

.control
set noaskquit

* ----------------------------------------------------------------------------
* Together (0), VCC first (1) and VDD first (2), in 1 us and 100 us
* ----------------------------------------------------------------------------

* Every run starts at zero supplies and holds 6 us after its last ramp, so
* that the pump reference's last 1 % of settling ends in the hold's first
* half. The largest step is a two-thousandth of a ramp.
set wr_singlescale
set wr_vecnames
foreach length 1e-6 1e-4
  foreach order 0 1 2
    let lag_vdd = $length * ($order eq 1)
    let lag_vcc = $length * ($order eq 2)
    alterparam ramp = $length
    alterparam vcc_start = $&lag_vcc
    alterparam vdd_start = $&lag_vdd
    reset
    let tstop = 2 * $length + 6e-6
    let tmax = $length / 2000
    let late = tstop - 1e-9
    let early = tstop - 1e-6
    let ready = 1e-9 + $length + lag_vcc + lag_vdd
    tran 1n $&tstop 0 $&tmax
    meas tran pe_v find v(xbias.pe) at=$&late
    meas tran pe_early find v(xbias.pe) at=$&early
    meas tran vcc_v find v(vcc) at=$&late
    meas tran vdd_v find v(vdd) at=$&late
    set record = "powerup_ramp{$length}_order{$order}.txt"
    wrdata $record i(vibm)
    echo POWERUP ramp=$length order=$order pe_v=$&pe_v pe_early_v=$&pe_early vcc_v=$&vcc_v vdd_v=$&vdd_v ready=$&ready file=$record
  end
end

quit
.endc

.end
