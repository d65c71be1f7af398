# sw

C bring-up code and its d_cosim shim for the behavioural model. Not written
yet. Its rows are open in `signoff/pending` (bringup, bringup_no_reference).
