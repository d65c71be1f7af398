# rtl

Synthesisable SystemVerilog of the control logic and its register block.
Not written yet. Its rows are open in `signoff/pending` (logic_bench,
logic_cases, logic_reset).
