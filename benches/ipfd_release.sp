Drawn PFD release bench
* ============================================================================
* ipfd_release.sp   Release case of the interleaved PFD alone
* ============================================================================

xdut     REF FB RSTN UP UPB DN DNB vdd_cell 0 ipfd

.include benches/pfd_release.sp

.end
