* vco bench: ring frequency over bands and control voltage
* ============================================================================
* vco.sp   Ring oscillator tuning bench
* ============================================================================

* Plain trapezoidal integration rang on the quiet bias nodes and stopped
* runs with a time step too small. A slight damping (xmu) keeps it trap,
* and rshunt ties the kit resistors' unused thermal nodes.
.option method=trap xmu=0.49 rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies: ring and bias alone on vcc, loads on vccl
* ----------------------------------------------------------------------------

vcc  vcc  0 {vcc}
vccl vccl 0 {vcc}
vdd  vdd  0 {vdd}

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------

* control voltage on the integrating capacitor of the loop filter
vctrl vctrl_src 0 0.8
rctrl vctrl_src vctrl 1k
cctrl vctrl 0 20p

* band code at VDD levels through the IP's level shifters, which carry
* their routes
vb0 a0 0 0
vb1 a1 0 0
vb2 a2 0 0
vb3 a3 0 0
xls0 a0 b0 vdd vccl 0 lvlshift
xls1 a1 b1 vdd vccl 0 lvlshift
xls2 a2 b2 vdd vccl 0 lvlshift
xls3 a3 b3 vdd vccl 0 lvlshift

* VZ rests on VMID through the filter's zero resistor
rz vz vmid 20k

* ----------------------------------------------------------------------------
* Ring with its loads
* ----------------------------------------------------------------------------

.include spice/vco_ring.sp

xring vctrl vz b0 b1 b2 b3 outp outn vmid ibm iba vcc 0 vco_ring

* pump bias inputs, one diode-connected PMOS each
xibm ibm ibm vccl vccl sg13_hv_pmos w=10u l=1u ng=1 m=1
xiba iba iba vccl vccl sg13_hv_pmos w=10u l=1u ng=1 m=1

* first divider and output buffer on the ring, with their routes
cwp   outp 0 10f
cwn   outn 0 10f
xdiv1 outp outn d1p d1n vccl 0 cml_div2
xbuf  outp outn bufp bufn vccl 0 outbuf
cbp   bufp 0 150f
cbn   bufn 0 150f

* second divider, then the converter's input and route
xdiv2 d1p d1n d2p d2n vccl 0 cml_div2
cd2p  d2p 0 15f
cd2n  d2n 0 15f

* A noiseless run holds the ring and the dividers at their balanced
* operating points. Short current kicks stand in for device noise.
ikr outp 0 pulse(0 100u 20p 10p 10p 50p 1)
ik1 d1p  0 pulse(0 50u 20p 10p 10p 100p 1)
ik2 d2p  0 pulse(0 50u 20p 10p 10p 100p 1)

.control
set noaskquit

* ----------------------------------------------------------------------------
* Sweep 16 bands and five control points from 0.8 V to vcc - 0.9 V
* ----------------------------------------------------------------------------

* Points are stepped with alter, so each operating point starts from the
* last one. The kick adds a few false crossings and has settled after
* 1 ns. Each window is long enough for ten periods at the lowest frequency
* the point can have (the previous point), and the largest step gives 51
* steps a period at the highest (a linear extrapolation with margin).
op
let supply = v(vcc)
set supply   = "$&supply"
let logic = v(vdd)
set logic    = "$&logic"
set first_lo = 1.1e9
set first_hi = 2.2e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bits = $code
  let bit0 = bits - 2 * floor(bits / 2)
  let bit1 = floor(bits / 2) - 2 * floor(bits / 4)
  let bit2 = floor(bits / 4) - 2 * floor(bits / 8)
  let bit3 = floor(bits / 8)
  let bit0 = bit0 * $logic
  let bit1 = bit1 * $logic
  let bit2 = bit2 * $logic
  let bit3 = bit3 * $logic
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  set f_lo = $first_lo
  set f_hi = $first_hi
  foreach point 0 1 2 3 4
    let level = 0.8 + $point * ($supply - 1.7) / 4
    alter vctrl dc = $&level
    let tmax  = 1 / (51 * $f_hi)
    let tstop = 1e-9 + 11.2 / $f_lo
    tran 1p $&tstop 0 $&tmax

    * ten periods after the kick
    let vd = v(outp) - v(outn)
    let ta = 0
    let tb = 0
    meas tran ta when vd=0 rise=1 from=1n
    meas tran tb when vd=0 rise=11 from=1n
    let fghz = 0
    if ta > 0
      if tb > ta
        let fghz = 10 / (tb - ta) / 1e9
      end
    end
    let vset = v(vctrl)[0]
    echo VCO band=$code vctrl=$&vset f_ghz=$&fghz

    * bounds for the next point
    if fghz > 0
      let f_now = fghz * 1e9
      let f_next = f_now * 1.2
      if $point > 0
        let f_next = f_now + 1.3 * (f_now - $f_lo)
      end
      set f_lo = "$&f_now"
      set f_hi = "$&f_next"
      if $point = 0
        let f_band = f_now * 1.12
        set first_lo = "$&f_now"
        set first_hi = "$&f_band"
      end
    end

    * ring and bias power at the centre of the window
    if $code = 7
      if $point = 2
        meas tran icc avg i(vcc) from=$&ta to=$&tb
        let ring_power_mw = -icc * v(vcc)[0] * 1e3
        print ring_power_mw
      end
    end
  end
end

quit
.endc

.end
