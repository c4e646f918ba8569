// -----------------------------------------------------------------------------
// linetag_bist_reset_tb.sv    Unknown outputs of the controller after reset
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module linetag_bist_reset_tb;

  localparam int PERIOD_PS    = 8000;
  localparam int RESET_CYCLES = 3;
  localparam int IDLE_CYCLES  = 8;
  localparam int CYCLE_LIMIT  = 1000;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        mem_en;
  logic        mem_we;
  logic [3:0]  mem_addr;
  logic [15:0] mem_data;
  logic [15:0] mem_q;
  logic        done;
  logic        pass;
  logic [3:0]  fail_addr;
  logic [3:0]  fail_bit;

  always #(PERIOD_PS / 2) clk = ~clk;

  linetag_bist dut (
    .clk, .rst_n, .start, .mem_en, .mem_we, .mem_addr, .mem_data, .mem_q,
    .done, .pass, .fail_addr, .fail_bit
  );

  linetag_macro_model macro (
    .clk, .en(mem_en), .we(mem_we), .a(mem_addr), .d(mem_data), .q(mem_q)
  );

  // ---------------------------------------------------------------------------
  // Output count
  // ---------------------------------------------------------------------------
  bit released        = 1'b0;
  int edges           = 0;
  int unknown_outputs = 0;

  always @(clk) begin
    logic [31:0] outputs;

    if (released) begin
      outputs = {mem_en, mem_we, mem_addr, mem_data, done, pass, fail_addr, fail_bit};
      foreach (outputs[index]) if ($isunknown(outputs[index])) unknown_outputs++;
      edges++;
    end
  end

  // ---------------------------------------------------------------------------
  // Test
  // ---------------------------------------------------------------------------
  // rst_n is low from time 0, while every register of the controller is
  // still x, and is released between edges.
  initial begin
    int cycles;

    cycles = 0;

    repeat (RESET_CYCLES) @(negedge clk);
    rst_n    = 1'b1;
    released = 1'b1;

    repeat (IDLE_CYCLES) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      cycles++;
    end
    repeat (IDLE_CYCLES) @(negedge clk);

    $display("reset done=%0d pass=%0d cycles=%0d edges=%0d unknown_outputs=%0d",
             done === 1'b1, pass === 1'b1, cycles, edges, unknown_outputs);
    $finish;
  end

endmodule
