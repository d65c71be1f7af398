# tb

Self-checking benches of the control logic. Not written yet. Their rows
are open in `signoff/pending` (logic_bench, logic_cases, logic_reset).
