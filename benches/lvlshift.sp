lvlshift bench
* ============================================================================
* lvlshift.sp   Level shifter levels, delays and leakage
* ============================================================================

.param vdd = 1.2
.param vcc = 3.3

* ----------------------------------------------------------------------------
* Supplies and drive
* ----------------------------------------------------------------------------

* The driver has a supply of its own to keep its leakage out of the static
* figures.
vdrive  vdd_drive  0  {vdd}
vdd     vdd_dut    0  {vdd}
vcc     vcc        0  {vcc}

* A rises at 5 ns and falls at 25 ns
vin     in  0  pulse({vdd} 0 5n 50p 50p 20n 60n)
xdrive  a in vdd_drive 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Shifter and its load
* ----------------------------------------------------------------------------

x1     a y vdd_dut vcc 0 lvlshift
cload  y 0  30f

* ----------------------------------------------------------------------------
* Transient and measures
* ----------------------------------------------------------------------------

.options method=trap
.tran 5p 45n

.meas tran delay_rise  trig v(a) val={vdd/2}      rise=1  targ v(y) val={vcc/2}      rise=1
.meas tran delay_fall  trig v(a) val={vdd/2}      fall=1  targ v(y) val={vcc/2}      fall=1
.meas tran edge_rise   trig v(y) val={0.1*vcc}    rise=1  targ v(y) val={0.9*vcc}    rise=1
.meas tran edge_fall   trig v(y) val={0.9*vcc}    fall=1  targ v(y) val={0.1*vcc}    fall=1
.meas tran y_high      avg v(y)    from=20n to=24n
.meas tran y_low       avg v(y)    from=40n to=44n
.meas tran icc_high    avg i(vcc)  from=20n to=24n
.meas tran idd_high    avg i(vdd)  from=20n to=24n
.meas tran icc_low     avg i(vcc)  from=40n to=44n
.meas tran idd_low     avg i(vdd)  from=40n to=44n

.meas tran delay_rise_ns   param='delay_rise*1e9'
.meas tran delay_fall_ns   param='delay_fall*1e9'
.meas tran edge_rise_ns    param='edge_rise*1e9'
.meas tran edge_fall_ns    param='edge_fall*1e9'
.meas tran y_high_v        param='y_high'
.meas tran y_low_v         param='y_low'
.meas tran static_high_na  param='(abs(icc_high)+abs(idd_high))*1e9'
.meas tran static_low_na   param='(abs(icc_low)+abs(idd_low))*1e9'

.end
