* ============================================================================
* ring_stage_noise.sp   One ring stage frozen at a point of its cycle
* ============================================================================

* The bias's start-up core stalls the operating point without a slight
* shunt on each node, as in the ring search.
.option rshunt=1e11

vcc vcc 0 {vcc}

* static controls through their drivers' resistance
vband0 band0_src 0 {band0 * vcc}
vband1 band1_src 0 {band1 * vcc}
vband2 band2_src 0 {band2 * vcc}
vband3 band3_src 0 {band3 * vcc}
rband0 band0_src b0 1k
rband1 band1_src b1 1k
rband2 band2_src b2 1k
rband3 band3_src b3 1k

* VCTRL and VZ held by noiseless sources, so that only the ring bias's own
* devices reach VBT and VPL. VCTRL is also the input source of every .noise.
vctrl vctrl 0 dc {vctrl} ac 1
vz    vz    0 dc {vz}

xbias vctrl vz b0 b1 b2 b3 vpl vbt vmid ibm iba vcc 0 vco_bias
xibm ibm ibm vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=1
xiba iba iba vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=1

* Stage under test, held where the cycle puts its inputs and its outputs.
* The outputs lag the inputs by a stage delay, so a stage held by its inputs
* alone would put its loads where the cycle does not. The holding sources
* take each output's node current, which hobsp and hobsn show as a voltage.
vinp   inp  0 dc {inp}
vinn   inn  0 dc {inn}
vholdp outp 0 dc {outp}
vholdn outn 0 dc {outn}
hobsp  obsp 0 vholdp 1
hobsn  obsn 0 vholdn 1
xdut inp inn outp outn vpl_dut vbt_dut vcc 0 vco_stage

* its next stage, and the third stage that the bias also feeds
xnext  outp outn nextp nextn vpl vbt vcc 0 vco_stage
xthird nextp nextn thirdp thirdn vpl vbt vcc 0 vco_stage

* test sources in the bias lines of the stage under test
vtbt vbt_dut vbt dc 0 ac 0
vtpl vpl_dut vpl dc 0 ac 0
