<!-- ========================================================================
     README.md   OpenROAD flow of the control logic
     ======================================================================== -->

# OpenROAD flow of the control logic

`make flow` takes the control logic (`rtl/`, top `surlock_ctrl`) through the
stock OpenROAD flow scripts of the machine (`$FLOW_HOME`, default
`/opt/orfs/flow`) on the platform ihp-sg13g2, from synthesis to the routed
and filled layout. It then times the layout with its extracted parasitics at
the slow and fast corners, checks it and prints the figures of bench `flow`
in `signoff/surlock.toml`. Every run starts afresh in `build/flow/`, and
nothing is written under `$FLOW_HOME`. The bench's rows are `flow_setup`,
`flow_hold` and `flow_violations`.

| File | Contents |
|---|---|
| `logic_flow.py` | Runs the flow and the report, reads the report and prints the figures |
| `config.mk` | Flow settings (`DESIGN_CONFIG`) |
| `surlock_ctrl.sdc` | Clocks, crossings, reset and port constraints |
| `report.tcl` | OpenROAD script that times and checks `6_final.odb` |
| `make_tracks.tcl`, `fastroute.tcl` | Routing tracks on the cells' grid and global routing capacity |

## 1. Settings

The settings are listed in the following table.

| Setting | Value | Reason |
|---|---|---|
| `CORNERS` | slow fast | Repair and timing at 1.08 V and 125 C and at 1.32 V and -40 C, from the platform's Liberty |
| Derate | 0.95 early, 1.05 late | On cell and net delays, clock and data, in the SDC, so every step of the flow and the report use it |
| `HOLD_SLACK_MARGIN` | 0.1 ns | Hold is repaired with margin at both corners |
| `SETUP_SLACK_MARGIN` | 0.05 ns | Setup is repaired with a small margin |
| `SYNTH_HDL_FRONTEND` | slang | The stock Yosys front end stops at the package import inside a module |
| `SYNTH_HIERARCHICAL`, `SYNTH_ARGS` | 0, -noabc | Flat netlist, and only the flow's own ABC pass |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40 %, 0.60 | Leaves room for the power ring and the repair buffers |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 50 um | Liberty's fanout limit of 8 holds in the tree. At 100 um the PCLK tree lost its middle levels and its root drove 16 buffers |
| `MAKE_TRACKS` | 0.48 um by 0.42 um, Metal1 to Metal5 | The platform's tracks miss the cells' grid |
| Global routing adjustment | 0.3 | Keeps 30 % of each routing layer free in global routing, which eases detailed routing |
| `FILL_CELLS` | sg13g2_fill_1, sg13g2_fill_2 | Decap cells break rule M1.b beside some cells |
| `OR_SEED` | 7 | Fixed seed, so a run repeats exactly |
| `NUM_CORES` | 2 | CI runs other benches beside the flow |

The flow's LVS (`make lvs`) is not run, since it fails as installed.

## 2. Constraints

REF and PCLK are constrained at 100 MHz, PCLK's fastest rate. FB is
constrained at 265 MHz, the ring's highest reach of 6.366 GHz (ff, bench
`chain`) over 24. The three clocks are one asynchronous group each, with
`-allow_paths`, because without it OpenSTA drops the crossing paths together
with their bounds. Every path from one clock to another is bounded by
`set_max_delay -ignore_clock_latency` to one period of the destination clock,
and its hold check is removed. A handshake word is loaded with its request
toggle and taken two destination edges after the first edge that samples the
toggle, so the bound leaves at least one destination period to spare. The
crossings and their constraints are listed in section 6.5 of the datasheet.

PRESETN is bounded to one FB period to the first flop of each reset
synchroniser. The synchronisers' outputs reset their own domains and are
timed there for recovery and removal. APB inputs and outputs and LOCK are
timed against PCLK, and ENABLE, PRESET, BAND, NSEL and TRIM against REF, each
with 3 ns (30 % of the period) outside the block and a minimum of 0. Inputs
are driven by sg13g2_buf_4, and every output carries 10 fF.

The SDC names ports and clocks only, so it holds when the logic's instances
are renamed. It stops with an error when a port it names is missing, and
when an input or output of the logic has no delay.

## 3. Figures

`report.tcl` reads `6_final.odb` with its SPEF and the committed SDC, with
clocks propagated, and writes `build/flow/report.log` in sections. The
script takes the worst slack of each corner from the worst path of every
path group, and requires paths in the asynchronous group (recovery and
removal) at both corners and in the path-delay group (crossings) for setup.
The violations are the routing DRC markers of the detailed router's check of
the final layout, the nets that break the antenna rule, and the pins over
Liberty's slew, capacitance and fanout limits at either corner. Area and
cell count leave out the fill cells. Power is that of the typical corner
(1.2 V, 25 C) with the clocks at their constrained rates, FB at 265 MHz
where it runs at 100 MHz in lock, and data inputs at 0.1 transitions a clock
period. A step of the flow that fails, a section missing from the report, a
line that cannot be read, or an endpoint that `check_setup` finds unclocked or
unconstrained stops the script with an error and no figures.

The figures of the whole CI run of fc32da3 are given in the following table.
The flow took 8.1 CPU-minutes and 10.6 minutes of wall time in that run,
beside the other benches.

| Figure | Value |
|---|---|
| Worst setup slack, slow and fast (ns) | 1.573, 2.892 |
| Worst hold slack, slow and fast (ns) | 0.258, 0.107 |
| Routing DRC markers, antenna nets, electrical violations | 0, 0, 0 |
| Cell area without fill (um2) | 32,703 |
| Cells without fill | 1,915 |
| Power at typical (mW) | 3.893 |

The tests in `tests/test_flow.py` read the report of a routed run and the
same layout with tightened constraints and moved flops
(`tests/cases/flow/`).
