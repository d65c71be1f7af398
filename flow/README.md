# flow

OpenROAD flow script and constraints for the control logic. Not written
yet. Its rows are open in `signoff/pending` (flow_setup, flow_hold,
flow_violations).
