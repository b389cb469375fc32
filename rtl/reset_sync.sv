// ==============================================================================
// reset_sync.sv  Reset synchroniser of one clock domain
// ==============================================================================

module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic stage;

  // Asserted at once, released two clock edges after rst_n rises
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      {rst_sync_n, stage} <= 2'b00;
    else
      {rst_sync_n, stage} <= {stage, 1'b1};
  end

endmodule
