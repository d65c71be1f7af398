* ============================================================================
* pfd_release.sp   Fixture and release case of the PFD benches
* ============================================================================

* The including deck instantiates the cell under test as xdut and includes
* this file after its own control section, so the release runs last.

.param phase   = 0
.param release = 0
.param edge    = 60p
.param tref    = 5n
.param cload   = 20f

* A tight truncation tolerance holds widths to 0.1 ps. The defaults
* scatter them by 1 ps, which is a tenth of the smallest phase step.
.option method=trap reltol=1e-4 trtol=1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd      vdd       0         {vdd}
vcell    vdd       vdd_cell  0
vdrv     vdrv      0         {vdd}

* ----------------------------------------------------------------------------
* Clocks and reset
* ----------------------------------------------------------------------------

* The phase sweep and the release case share these sources. release=1
* mutes the periodic FB and the single RSTN step and enables the piecewise
* sources.
vref     ref_src   0         pulse(0 {vdd} {tref} {edge} {edge} {5n-edge} 10n)
vfb      fb_src    fb_mid    pulse(0 {vdd*(1-release)} {tref+phase} {edge} {edge} {5n-edge} 10n)
vrstn    rstn_src  rstn_mid  pwl(0 0 1n 0 {1n+edge} {vdd*(1-release)})

* release case: FB leads by 3 ns, RSTN falls while the falling-edge PFD
* holds DN, and FB comes back 15 ns behind REF after the release. RSTN
* falls 2 ns after FB's second edge, since at ss the extracted PFD takes
* about 1 ns to raise DN, and 1 ns before REF's next edge.
vfbrel   fb_mid    0         pwl(0 0
+          2n    0               {2n+edge}    {vdd*release}
+          7n    {vdd*release}   {7n+edge}    0
+          12n   0               {12n+edge}   {vdd*release}
+          17n   {vdd*release}   {17n+edge}   0
+          40n   0               {40n+edge}   {vdd*release}
+          45n   {vdd*release}   {45n+edge}   0
+          50n   0               {50n+edge}   {vdd*release}
+          55n   {vdd*release}   {55n+edge}   0)
vrstnrel rstn_mid  0         pwl(0 0
+          0.5n  0               {0.5n+edge}  {vdd*release}
+          14n   {vdd*release}   {14n+edge}   0
+          22n   0               {22n+edge}   {vdd*release})

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------

rref     ref_src   ref_in    1k
rfb      fb_src    fb_in     1k
xbref    REF       ref_in    vdrv 0 sg13g2_buf_2
xbfb     FB        fb_in     vdrv 0 sg13g2_buf_2
xbrst    RSTN      rstn_src  vdrv 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Pump loads
* ----------------------------------------------------------------------------

* two steering gates of 5 fF and 10 fF of wire on every output
cup      UP        0         {cload}
cupb     UPB       0         {cload}
cdn      DN        0         {cload}
cdnb     DNB       0         {cload}

.control

* ----------------------------------------------------------------------------
* Release with FB 15 ns late
* ----------------------------------------------------------------------------

alterparam release = 1
reset
tran 1p 58n 0 200p uic

let half  = v(vdd)[0]/2
let last  = length(time) - 1
meas tran stale find v(xdut.dn_fall) when v(RSTN)=$&half fall=1 td=12e-9 > /dev/null
let held  = (time gt 16e-9)*(time lt 22e-9)
let flops = v(xdut.up_rise) + v(xdut.dn_rise) + v(xdut.up_fall) + v(xdut.dn_fall)
meas tran ra when v(xdut.up_rise)=$&half rise=1 td=22e-9 > /dev/null
meas tran fa when v(xdut.up_rise)=$&half fall=1 td=22e-9 > /dev/null
meas tran rb when v(xdut.up_fall)=$&half rise=1 td=22e-9 > /dev/null
meas tran fb when v(xdut.up_fall)=$&half fall=1 td=22e-9 > /dev/null
let after = time gt 22e-9
let upon  = integ((v(UP) gt half)*after)
let dnon  = integ((v(DN) gt half)*after)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let release_stale_dn_v = stale
let release_held_v     = vecmax(flops*held)
let release_up_rise_ns = (fa - ra)*1e9
let release_up_fall_ns = (fb - rb)*1e9
let release_up_ns      = upon[last]*1e9
let release_dn_ps      = dnon[last]*1e12

echo "release_stale_dn_v = $&release_stale_dn_v"
echo "release_held_v = $&release_held_v"
echo "release_up_rise_ns = $&release_up_rise_ns"
echo "release_up_fall_ns = $&release_up_fall_ns"
echo "release_up_ns = $&release_up_ns"

* The DN time is printed only when the falling-edge PFD held DN before the
* release. A DN that never rose reads 0 ps, so the case must fail instead.
if release_stale_dn_v > half
  echo "release_dn_ps = $&release_dn_ps"
end
.endc
