* selfheat bench: junction temperature rise of the ring stage, band 15
* ============================================================================
* selfheat.sp   Ring stage dissipation and junction rise
* ============================================================================

* The ring runs with selft=0, so the rise is worked out here from the
* operating point and the ring bench is rerun at the raised temperature.
.option method=trap xmu=0.49 rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies: ring and bias alone on vcc, loads on vccl
* ----------------------------------------------------------------------------

vcc  vcc  0 {vcc}
vccl vccl 0 {vcc}
vdd  vdd  0 {vdd}

* ----------------------------------------------------------------------------
* Controls: band 15, VCTRL at the top of the control window
* ----------------------------------------------------------------------------

vctrl vctrl_src 0 {vcc - 0.9}
rctrl vctrl_src vctrl 1k
cctrl vctrl 0 20p

vb0 a0 0 {vdd}
vb1 a1 0 {vdd}
vb2 a2 0 {vdd}
vb3 a3 0 {vdd}
xls0 a0 b0 vdd vccl 0 lvlshift
xls1 a1 b1 vdd vccl 0 lvlshift
xls2 a2 b2 vdd vccl 0 lvlshift
xls3 a3 b3 vdd vccl 0 lvlshift

rz vz vmid 20k

* ----------------------------------------------------------------------------
* Ring with its loads
* ----------------------------------------------------------------------------

.include spice/vco_ring.sp

xring vctrl vz b0 b1 b2 b3 outp outn vmid ibm iba vcc 0 vco_ring

xibm ibm ibm vccl vccl sg13_hv_pmos w=10u l=1u ng=1 m=1
xiba iba iba vccl vccl sg13_hv_pmos w=10u l=1u ng=1 m=1

cwp   outp 0 10f
cwn   outn 0 10f
xdiv1 outp outn d1p d1n vccl 0 cml_div2
xbuf  outp outn bufp bufn vccl 0 outbuf
cbp   bufp 0 150f
cbn   bufn 0 150f
xdiv2 d1p d1n d2p d2n vccl 0 cml_div2
cd2p  d2p 0 15f
cd2n  d2n 0 15f

.control
set noaskquit

* The pair shares the tail current at the balanced operating point, which
* is also each device's mean over a cycle of a symmetric ring.
op

* thermal resistances of the npn13G2 model card at Nx = 1 (El = 2.5 for the
* npn13G2v tail), 3.26e3 (4/Nx)^0.9 and 1.55e3 (2.5/El) (4/Nx)^0.88 K/W
let rth_pair = 3.26e3 * exp(0.9 * ln(4))
let rth_tail = 1.55e3 * exp(0.88 * ln(4))

let pair_power = @q.xring.xstage1.xq1.qnpn13g2[ic] * (v(xring.ring1n) - v(xring.xstage1.tail)) + @q.xring.xstage1.xq1.qnpn13g2[ib] * (v(outn) - v(xring.xstage1.tail))
let tail_power = @q.xring.xstage1.xq3.qnpn13g2v[ic] * (v(xring.xstage1.tail) - v(xring.xstage1.te)) + @q.xring.xstage1.xq3.qnpn13g2v[ib] * (v(xring.vbt) - v(xring.xstage1.te))
let pair_uw = pair_power * 1e6
let tail_uw = tail_power * 1e6
let pair_rise = pair_power * rth_pair
let tail_rise = tail_power * rth_tail
let rise_max = max(pair_rise, tail_rise)
echo "pair_power_uw = $&pair_uw"
echo "tail_power_uw = $&tail_uw"
echo "pair_rise_k = $&pair_rise"
echo "tail_rise_k = $&tail_rise"
echo "rise_max_k = $&rise_max"

quit
.endc

.end
