outbuf bench
* ============================================================================
* outbuf.sp   Output buffer swing, power and input capacitance
* ============================================================================

.param vcc   = 3.3
.param swing = 0.35
.param rring = 400
.param tstop = 5n

* ----------------------------------------------------------------------------
* Ring outputs
* ----------------------------------------------------------------------------

* Sine from VCC down to VCC - 350 mV behind the ring's 400 Ohm. Each frequency
* has its own source and buffer, so one transient covers all three.
vp24  sp24  0  sin({vcc-swing/2} {swing/2} 2.4g 0 0 0)
vn24  sn24  0  sin({vcc-swing/2} {swing/2} 2.4g 0 0 180)
vp28  sp28  0  sin({vcc-swing/2} {swing/2} 2.8g 0 0 0)
vn28  sn28  0  sin({vcc-swing/2} {swing/2} 2.8g 0 0 180)
vp32  sp32  0  sin({vcc-swing/2} {swing/2} 3.2g 0 0 0)
vn32  sn32  0  sin({vcc-swing/2} {swing/2} 3.2g 0 0 180)

rp24  sp24  inp24  {rring}
rn24  sn24  inn24  {rring}
rp28  sp28  inp28  {rring}
rn28  sn28  inn28  {rring}
rp32  sp32  inp32  {rring}
rn32  sn32  inn32  {rring}

* ----------------------------------------------------------------------------
* Buffers and fabric load
* ----------------------------------------------------------------------------

vcc24  vcc24  0  {vcc}
vcc28  vcc28  0  {vcc}
vcc32  vcc32  0  {vcc}

x24  inp24 inn24 outp24 outn24 vcc24 0 outbuf
x28  inp28 inn28 outp28 outn28 vcc28 0 outbuf
x32  inp32 inn32 outp32 outn32 vcc32 0 outbuf

* Fabric clock input only, since the output wire estimate is inside the cell
clp24  outp24  0  150f
cln24  outn24  0  150f
clp28  outp28  0  150f
cln28  outn28  0  150f
clp32  outp32  0  150f
cln32  outn32  0  150f

* ----------------------------------------------------------------------------
* Input capacitance fixture, inputs held at the common level
* ----------------------------------------------------------------------------

vcinp   cinp    0  dc {vcc-swing/2} ac 0.5
vcinn   cinn    0  dc {vcc-swing/2} ac 0.5 180
vcccin  vcccin  0  {vcc}

xcin  cinp cinn coutp coutn vcccin 0 outbuf

clpcin  coutp   0  150f
clncin  coutn   0  150f
hcin    isense  0  vcinp 1

* ----------------------------------------------------------------------------
* Swing over the last 2 ns, power over five periods at 2.8 GHz
* ----------------------------------------------------------------------------

.options method=trap
.tran 2p {tstop} 0 2p

.meas tran pp_p24  pp   v(outp24)  from={tstop-2n}       to={tstop}
.meas tran pp_n24  pp   v(outn24)  from={tstop-2n}       to={tstop}
.meas tran pp_p28  pp   v(outp28)  from={tstop-2n}       to={tstop}
.meas tran pp_n28  pp   v(outn28)  from={tstop-2n}       to={tstop}
.meas tran pp_p32  pp   v(outp32)  from={tstop-2n}       to={tstop}
.meas tran pp_n32  pp   v(outn32)  from={tstop-2n}       to={tstop}
.meas tran icc28   avg  i(vcc28)   from={tstop-5/2.8e9}  to={tstop}

.meas tran swing_2p4_mv  param='min(pp_p24, pp_n24)*1e3'
.meas tran swing_2p8_mv  param='min(pp_p28, pp_n28)*1e3'
.meas tran swing_3p2_mv  param='min(pp_p32, pp_n32)*1e3'
.meas tran swing_mv      param='min(min(swing_2p4_mv, swing_2p8_mv), swing_3p2_mv)'
.meas tran power_mw      param='-icc28*vcc*1e3'

* ----------------------------------------------------------------------------
* Input capacitance at 2.8 GHz
* ----------------------------------------------------------------------------

* A batch .meas ac next to the transient prints nothing, so this one runs from
* the control block.
.control
ac lin 3 2.7e9 2.9e9
meas ac cin_imag find vi(isense) at=2.8e9
let cin_ff = -cin_imag/(2*pi*2.8e9*0.5)*1e15
print cin_ff
.endc

.end
