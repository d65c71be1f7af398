* ============================================================================
* ring_meter.sp   Ring with a meter in each stage's ground lead
* ============================================================================

.subckt vco_ring_metered VCTRL VZ B0 B1 B2 B3 OUTP OUTN VMID IBM IBA VCC VSS

* Bias
xbias VCTRL VZ B0 B1 B2 B3 VPL VBT VMID IBM IBA VCC VSS vco_bias

* Ring, crossed at the first stage, as vco_ring
xstage1 OUTN OUTP ring1p ring1n VPL VBT VCC e1 vco_stage
xstage2 ring1p ring1n ring2p ring2n VPL VBT VCC e2 vco_stage
xstage3 ring2p ring2n OUTP OUTN VPL VBT VCC e3 vco_stage
vtail1 e1 VSS 0
vtail2 e2 VSS 0
vtail3 e3 VSS 0

.ends vco_ring_metered
