* ============================================================================
* blocks.sp   Behavioural blocks with the ports of the transistor ones
* ============================================================================

* ----------------------------------------------------------------------------
* Ring oscillator
* ----------------------------------------------------------------------------

* f0 is the frequency of the chosen band at VCTRL = VMID, from the oscillator
* bench of the same corner.
.subckt vco_ring_model VCTRL VZ B0 B1 B2 B3 OUTP OUTN VMID IBM IBA VCC VSS
+ f0=2.8e9 kvco=300e6 vmid=1.6 ipump=50u
nvco VCTRL VZ VMID OUTP OUTN VCC vco_law
.model vco_law surlock_vco f0={f0} kvco={kvco} kz={kvco}
vmid VMID VSS {vmid}
ibm IBM VSS {ipump}
iba IBA VSS {ipump}
.ends vco_ring_model

* ----------------------------------------------------------------------------
* Feedback divider
* ----------------------------------------------------------------------------

.subckt fbdiv_model CKP CKN NSEL0 NSEL1 FB VCC VDD VSS ratio=28 delay=150p
aclock [CKP] [clock] clock_in
.model clock_in adc_bridge(in_low={vcc - 0.2} in_high={vcc - 0.15} rise_delay=1p fall_delay=1p)
adivide clock divided divide_by
.model divide_by d_fdiv(div_factor={ratio} high_cycles={ratio / 2} i_count=0 rise_delay={delay} fall_delay={delay})
aout [divided] [FB] fb_out
.model fb_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends fbdiv_model

* ----------------------------------------------------------------------------
* Interleaved PFD
* ----------------------------------------------------------------------------

.subckt ipfd_model REF FB RSTN UP UPB DN DNB VDD VSS td=120p reset_delay=250p
ain [REF FB RSTN] [ref_in fb_in enable_in] logic_in
.model logic_in adc_bridge(in_low={vdd / 2 - 0.05} in_high={vdd / 2 + 0.05} rise_delay=1p fall_delay=1p)
ahigh high tie_high
.model tie_high d_pullup
aclear enable_in clear inverter
.model inverter d_inverter(rise_delay=10p fall_delay=10p)
.model flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=20p fall_delay=20p)

* halves
arefhalf ref_low ref_in NULL clear ref_half ref_low flop
afbhalf fb_low fb_in NULL clear fb_half fb_low flop

* rising and falling PFDs
auprise high ref_half NULL reset_rise up_rise NULL flop
adnrise high fb_half NULL reset_rise dn_rise NULL flop
aupfall high ref_low NULL reset_fall up_fall NULL flop
adnfall high fb_low NULL reset_fall dn_fall NULL flop
abothrise [up_rise dn_rise] both_rise reset_and
abothfall [up_fall dn_fall] both_fall reset_and
.model reset_and d_and(rise_delay={reset_delay} fall_delay={reset_delay})
aresetrise [both_rise clear] reset_rise gate_or
aresetfall [both_fall clear] reset_fall gate_or
.model gate_or d_or(rise_delay=20p fall_delay=20p)

* merge and reset-pulse removal
aupmerge [up_rise up_fall] up_merged gate_or
adnmerge [dn_rise dn_fall] dn_merged gate_or
aupdelay dn_merged dn_late_n delay_inverter
adndelay up_merged up_late_n delay_inverter
.model delay_inverter d_inverter(rise_delay={td} fall_delay={td})
aup [up_merged dn_late_n] up_out gate_and
adn [dn_merged up_late_n] dn_out gate_and
.model gate_and d_and(rise_delay=20p fall_delay=20p)
aupn up_out up_n inverter
adnn dn_out dn_n inverter
aout [up_out up_n dn_out dn_n] [UP UPB DN DNB] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends ipfd_model

* ----------------------------------------------------------------------------
* Pumps and loop filter
* ----------------------------------------------------------------------------

.subckt pump_core_model UP UPB DN DNB IBM IBA T0 T1 T2 VCTRL VZ VMID PRESET VCC VDD VSS
+ icp=50u c1=20p c2=1p rz=20k
nmain UP DN VCTRL VDD pump_law
naux UP DN VZ VDD pump_law
.model pump_law surlock_pump icp={icp}
cmain VCTRL VSS {c1}
rzero VZ VMID {rz}
czero VZ VMID {c2}
sctrl VCTRL VMID PRESET VSS preset_switch
szero VZ VMID PRESET VSS preset_switch
.model preset_switch sw(vt={vcc / 2} vh=0.1 ron=1k roff=1e12)
.ends pump_core_model
