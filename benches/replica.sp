* replica bench: ring frequency after a VZ step
* ============================================================================
* replica.sp   Replica loop settling after a VZ step
* ============================================================================

* Plain trapezoidal integration rang on the quiet bias nodes. A slight
* damping (xmu) keeps it trap, and rshunt ties the kit resistors' unused
* thermal nodes.
.option method=trap xmu=0.49 rshunt=1e12 reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies: ring and bias alone on vcc, loads on vccl
* ----------------------------------------------------------------------------

vcc  vcc  0 {vcc}
vccl vccl 0 {vcc}
vdd  vdd  0 {vdd}

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------

* VCTRL held at VPRESET on the integrating capacitor
vctrl vctrl_src vmid 0
rctrl vctrl_src vctrl 1k
cctrl vctrl 0 20p

* VZ steps by 0.2 V from VMID through 100 Ohm with 50 ps edges
vzstep vz_src vmid pwl(0 0 5n 0 5.05n 0.2)
rz     vz_src vz 100

* band code at VDD levels through the IP's level shifters
vb0 a0 0 0
vb1 a1 0 0
vb2 a2 0 0
vb3 a3 0 0
xls0 a0 b0 vdd vccl 0 lvlshift
xls1 a1 b1 vdd vccl 0 lvlshift
xls2 a2 b2 vdd vccl 0 lvlshift
xls3 a3 b3 vdd vccl 0 lvlshift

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
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Step in the lowest, a middle and the highest band
* ----------------------------------------------------------------------------

* 23 ns holds 18 ns after the step, four times the slowest time constant
* met. A 5 ps step gives 50 points a period at 4 GHz.
op
let logic = v(vdd)
set logic = "$&logic"
foreach code 0 7 15
  let bits = $code
  let bit0 = (bits - 2 * floor(bits / 2)) * $logic
  let bit1 = (floor(bits / 2) - 2 * floor(bits / 4)) * $logic
  let bit2 = (floor(bits / 4) - 2 * floor(bits / 8)) * $logic
  let bit3 = floor(bits / 8) * $logic
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3

  * replica amplifier's tail node and tail device at the operating point
  op
  let tail_v = v(xring.xbias.at)
  let tail_vds = v(xring.xbias.at) - v(xring.xbias.ate)
  let tail_vdsat = @n.xring.xbias.xm110.nsg13_hv_nmos[vdss]
  echo "tail_v_band$code = $&tail_v"
  echo "tail_vds_band$code = $&tail_vds"
  echo "tail_vdsat_band$code = $&tail_vdsat"

  tran 1p 23n 0 5p

  let vd = v(outp) - v(outn)
  set record = "replica_band{$code}.txt"
  wrdata $record vd v(vz) v(xring.vpl) v(xring.vbt)
  echo REPLICA band=$code file=$record
end

quit
.endc

.end
