* vddoff bench: thin-oxide device voltages with VCC up and VDD off
* ============================================================================
* vddoff.sp   Thin-oxide device voltages with VDD off
* ============================================================================

* The deck sets VCC and the temperature itself. VCC is held at its upper
* limit (3.3 V + 5 %) at every corner, because leakage into the floating
* nodes grows with it, and each corner is solved at -40 C and at 125 C.
.param vcc_top = 3.465

* gmin is ten times the default, because at tt and 125 C no operating
* point was found with the default (Design failures, note 19.6).
.option rshunt=1e12 gmin=1e-11

* ----------------------------------------------------------------------------
* Supplies: VDD off, VCC at its top
* ----------------------------------------------------------------------------

vcc vcc 0 {vcc_top}
vdd vdd 0 0

* ----------------------------------------------------------------------------
* Logic outputs, unpowered like the logic itself
* ----------------------------------------------------------------------------

xlo low vdd 0 sg13g2_tielo

xref    ref    low vdd 0 sg13g2_buf_4
xenable enable low vdd 0 sg13g2_buf_1
xpreset preset low vdd 0 sg13g2_buf_1
xband0  band0  low vdd 0 sg13g2_buf_1
xband1  band1  low vdd 0 sg13g2_buf_1
xband2  band2  low vdd 0 sg13g2_buf_1
xband3  band3  low vdd 0 sg13g2_buf_1
xnsel0  nsel0  low vdd 0 sg13g2_buf_1
xnsel1  nsel1  low vdd 0 sg13g2_buf_1
xtrim0  trim0  low vdd 0 sg13g2_buf_1
xtrim1  trim1  low vdd 0 sg13g2_buf_1
xtrim2  trim2  low vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Analog top level and its loads
* ----------------------------------------------------------------------------

.include spice/surlock.sp

xpll ref enable preset band0 band1 band2 band3 nsel0 nsel1 trim0 trim1 trim2 outp outn fb vcc vdd 0 surlock
cloadp outp 0 150f
cloadn outn 0 150f
xfbload fbload fb vdd 0 sg13g2_inv_1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating points at -40 C and 125 C
* ----------------------------------------------------------------------------

* The post script pairs the expanded listing with each node table, so the
* listing is written once and the tables by temperature.
listing expand > vddoff_listing.txt

foreach celsius -40 125
  option temp=$celsius
  op
  print all > vddoff_nodes_$celsius
  echo VDDOFF temp=$celsius file=vddoff_nodes_$celsius
  print v(xpll.xpump.xmain.nref) v(xpll.xpump.xaux.nref) v(xpll.preseth) v(xpll.b3) v(xpll.t2)
end

quit
.endc

.end
