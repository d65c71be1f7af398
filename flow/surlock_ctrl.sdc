# ============================================================================
# surlock_ctrl.sdc   Timing constraints of the control logic
# ============================================================================

# A pattern that matches no port only warns in OpenSTA, so a renamed port
# would drop its constraint without notice. Every name is looked up here.
proc surlock_ports {patterns} {
    foreach pattern $patterns {
        if {[llength [get_ports -quiet $pattern]] == 0} {
            error "surlock_ctrl.sdc: no port matches $pattern"
        }
    }
    return [get_ports $patterns]
}

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

set ref_period  10.0
set pclk_period 10.0
# FB at the ring's highest reach (6.366 GHz at ff) over 24
set fb_period   3.770

create_clock -name REF  -period $ref_period  [surlock_ports REF]
create_clock -name PCLK -period $pclk_period [surlock_ports PCLK]
create_clock -name FB   -period $fb_period   [surlock_ports FB]

# The three clocks have no phase relation. -allow_paths keeps the paths
# between them, which OpenSTA would otherwise drop together with the bounds
# below.
set_clock_groups -asynchronous -allow_paths -group REF -group PCLK -group FB

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# Every path from one clock to another ends at a synchroniser's first flop or
# at the destination register of a handshake word. The word is loaded with
# its request toggle and taken two destination edges after the first edge
# that samples the toggle, so it has two destination periods or more. A
# bound of one destination period, source latency aside, keeps a period to
# spare and limits the delay that a synchroniser adds. Hold between the
# clocks has no meaning.
set periods [dict create REF $ref_period PCLK $pclk_period FB $fb_period]
foreach source {REF PCLK FB} {
    foreach destination {REF PCLK FB} {
        if {$source eq $destination} continue
        set_max_delay [dict get $periods $destination] -ignore_clock_latency \
            -from [get_clocks $source] -to [get_clocks $destination]
        set_false_path -hold -from [get_clocks $source] -to [get_clocks $destination]
    }
}

# PRESETN is asserted asynchronously and released into each domain by its own
# reset synchroniser, whose outputs are timed for recovery and removal in
# their domains. The raw reset reaches the three synchronisers within one FB
# period.
set_max_delay $fb_period -from [surlock_ports PRESETN]
set_false_path -hold -from [surlock_ports PRESETN]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set apb_inputs  [surlock_ports {PSEL PENABLE PWRITE PADDR[*] PWDATA[*]}]
set apb_outputs [surlock_ports {PRDATA[*] PREADY PSLVERR LOCK}]
set ref_outputs [surlock_ports {ENABLE PRESET BAND[*] NSEL[*] TRIM[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  -clock PCLK -max [expr {0.3 * $pclk_period}] $apb_inputs
set_input_delay  -clock PCLK -min 0.0                         $apb_inputs
set_output_delay -clock PCLK -max [expr {0.3 * $pclk_period}] $apb_outputs
set_output_delay -clock PCLK -min 0.0                         $apb_outputs
set_output_delay -clock REF  -max [expr {0.3 * $ref_period}]  $ref_outputs
set_output_delay -clock REF  -min 0.0                         $ref_outputs

# A port added to the logic must be given a delay here.
set clock_ports [surlock_ports {REF PCLK FB PRESETN}]
foreach {direction ports listed} [list input [all_inputs] [concat $clock_ports $apb_inputs] \
                                       output [all_outputs] [concat $apb_outputs $ref_outputs]] {
    set names [lmap port $listed {get_full_name $port}]
    foreach port $ports {
        if {[get_full_name $port] ni $names} {
            error "surlock_ctrl.sdc: $direction [get_full_name $port] has no delay"
        }
    }
}
