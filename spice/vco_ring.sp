* ============================================================================
* vco_ring.sp   Three-stage CML ring with its bias
* ============================================================================

.subckt vco_ring VCTRL VZ B0 B1 B2 B3 OUTP OUTN VMID IBM IBA VCC VSS

* Bias
xbias VCTRL VZ B0 B1 B2 B3 VPL VBT VMID IBM IBA VCC VSS vco_bias

* Ring, crossed at the first stage
xstage1 OUTN OUTP ring1p ring1n VPL VBT VCC VSS vco_stage
xstage2 ring1p ring1n ring2p ring2n VPL VBT VCC VSS vco_stage
xstage3 ring2p ring2n OUTP OUTN VPL VBT VCC VSS vco_stage

.ends vco_ring
