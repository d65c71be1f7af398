// ============================================================================
// surlock_ctrl_ports.svh   Bench nets and instance of surlock_ctrl
// ============================================================================

// Included after the bench has declared REF, FB and PRESETN, which each
// bench drives in its own way.
logic        PCLK    = 1'b0;
logic        PSEL    = 1'b0;
logic        PENABLE = 1'b0;
logic        PWRITE  = 1'b0;
logic [3:0]  PADDR   = '0;
logic [15:0] PWDATA  = '0;
logic [15:0] PRDATA;
logic        PREADY;
logic        PSLVERR;
logic        LOCK;
logic        ENABLE;
logic        PRESET;
logic [3:0]  BAND;
logic [1:0]  NSEL;
logic [2:0]  TRIM;

surlock_ctrl dut (.*);
