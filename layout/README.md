<!-- ========================================================================
     README.md   Drawn interleaved PFD
     ======================================================================== -->

# layout

`ipfd.tcl` draws the interleaved PFD in Magic. The kit's standard cells come
from the kit's GDS, read with `gds readonly true` so that their layers stay as
the kit drew them. The single transistors come from the kit's Magic device
procedures, and the script places every wire, cut and label itself.

![Drawn interleaved PFD](../doc/plots/layout_ipfd.png)

## Floor plan

The block is two standard-cell rows that share their VDD rail, with one wiring
channel above and one below. Each net has one Metal3 track in its channel, and
each pin runs straight to it on Metal2, or on Metal4 where another pin lies in
its way.

| Row | Contents |
|---|---|
| 1 (upper) | Divide-by-2 flops and the inverters of the falling-edge clocks at the centre, the falling-edge PFD mirrored on the left, the rising-edge PFD on the right, its two flops and NOR set apart by fill cells |
| 0 (lower) | OR merge, pass gates, delay legs, INV-AND gates and drivers, the UP network mirrored on the left and the DN network on the right |

The four half outputs cross from the upper channel to the lower one on Metal5
at the centre. The two halves are mirror images, so each wire of one half has
its twin in the other. The clocks of both halves and the four half outputs run
between VSS shield tracks, and each crossing has a VSS shield on either side,
since coupling to a net that switches the other way skews one half against
the other. In the lower channel a VSS shield parts the inverted t_d legs from
the legs through the pass gates, and the two inverted legs swap tracks at the
centre, so that each runs beside the delayed leg of its own side. Where the
REF and FB clocks of one half, the four half outputs or the legs through the
pass gates still differ, the lighter net's track is lengthened until the
extracted wiring capacitances agree within 0.01 fF. Only the DN flops'
outputs are left 0.2 fF lighter than the UP ones, which offsets their larger
coupling to the falling inverted outputs of the flops.

The single transistors stand in slots of the row height between kit cells.
Each is turned so that its width runs along the row, and the taps of the kit
cells beside a slot tie its well and substrate.

## Build and check

| Command | Result |
|---|---|
| `make layout` | `build/layout/ipfd.gds` and the plot `doc/plots/layout_ipfd.png` |
| `signoff extract signoff/ipfd.toml ipfd` | LVS match and `build/extracted/ipfd.spice` in seconds |
| `signoff run signoff/ipfd.toml --only drc,lvs,pex` | DRC with the kit's KLayout deck, LVS and the extracted netlist |

Magic runs as
`magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`,
and the plot needs the klayout module of `$PYTHON_EXE`. The GDS is never
committed. Every bench of `signoff/surlock.toml` simulates the extracted PFD,
since ipfd has its layout key there.
