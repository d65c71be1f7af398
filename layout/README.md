# layout

Magic Tcl script that draws the interleaved PFD. Not drawn yet. The item
ipfd_layout is open in `signoff/pending`.
