// -----------------------------------------------------------------------------
// linetag_bist_tb.sv    Self-test controller against the macro model
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module linetag_bist_tb;

  localparam int PERIOD_PS   = 8000;
  localparam int WORDS       = 16;
  localparam int BACKGROUNDS = 5;
  localparam int ELEMENTS    = 6;
  localparam int OPERATIONS  = BACKGROUNDS * 10 * WORDS;
  localparam int CYCLE_LIMIT = 1000;
  localparam int IDLE_CYCLES = 8;

  // ---------------------------------------------------------------------------
  // Controller and macro
  // ---------------------------------------------------------------------------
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
  // Reference March C-
  // ---------------------------------------------------------------------------
  // Elements 0 and 5 may walk either way. The direction is taken from the
  // first address that the controller gives in each of them.
  bit          reference_write     [OPERATIONS];
  int          reference_address   [OPERATIONS];
  logic [15:0] reference_data      [OPERATIONS];
  int          reference_instance  [OPERATIONS];
  bit          reference_either    [OPERATIONS];
  bit          reference_first     [OPERATIONS];
  bit          reversed            [BACKGROUNDS * ELEMENTS];

  function automatic logic [15:0] background_word(input int index);
    case (index)
      1:       return 16'h5555;
      2:       return 16'h3333;
      3:       return 16'h0F0F;
      4:       return 16'h00FF;
      default: return 16'h0000;
    endcase
  endfunction

  // Operations of each element as write and data polarity
  int element_length    [ELEMENTS]    = '{1, 2, 2, 2, 2, 1};
  bit element_write     [ELEMENTS][2] = '{'{1, 0}, '{0, 1}, '{0, 1}, '{0, 1}, '{0, 1}, '{0, 0}};
  bit element_polarity  [ELEMENTS][2] = '{'{0, 0}, '{0, 1}, '{1, 0}, '{0, 1}, '{1, 0}, '{0, 0}};
  bit element_down      [ELEMENTS]    = '{0, 0, 0, 1, 1, 0};
  bit element_either    [ELEMENTS]    = '{1, 0, 0, 0, 0, 1};

  initial begin
    int index;

    index = 0;
    for (int background = 0; background < BACKGROUNDS; background++) begin
      for (int element = 0; element < ELEMENTS; element++) begin
        for (int step = 0; step < WORDS; step++) begin
          for (int operation = 0; operation < element_length[element]; operation++) begin
            reference_write[index]    = element_write[element][operation];
            reference_address[index]  = element_down[element] ? WORDS - 1 - step : step;
            reference_data[index]     = background_word(background)
                                        ^ {16{element_polarity[element][operation]}};
            reference_instance[index] = background * ELEMENTS + element;
            reference_either[index]   = element_either[element];
            reference_first[index]    = (step == 0) && (operation == 0);
            index++;
          end
        end
      end
    end
    if (index != OPERATIONS) $fatal(1, "reference holds %0d operations, not %0d", index, OPERATIONS);
  end

  // ---------------------------------------------------------------------------
  // Operation monitor
  // ---------------------------------------------------------------------------
  int operations      = 0;
  int reads           = 0;
  int writes          = 0;
  int sequence_errors = 0;

  always @(posedge clk) begin
    int address;

    if (macro.checking && mem_en === 1'b1) begin
      if (mem_we === 1'b1) writes++;
      if (mem_we === 1'b0) reads++;

      if (operations >= OPERATIONS) begin
        sequence_errors++;
      end else begin
        address = reference_address[operations];
        if (reference_either[operations]) begin
          if (reference_first[operations])
            reversed[reference_instance[operations]] = (mem_addr === 4'(WORDS - 1));
          if (reversed[reference_instance[operations]]) address = WORDS - 1 - address;
        end
        if (mem_we !== reference_write[operations] || mem_addr !== 4'(address)
            || (reference_write[operations] && mem_data !== reference_data[operations])) begin
          if (sequence_errors < 5)
            $display("sequence: operation %0d is we=%b a=%0d d=%h, expected we=%b a=%0d d=%h",
                     operations, mem_we, mem_addr, mem_data, reference_write[operations],
                     address, reference_data[operations]);
          sequence_errors++;
        end
      end
      operations++;
    end
  end

  // ---------------------------------------------------------------------------
  // Test
  // ---------------------------------------------------------------------------
  initial begin
    string      case_name;
    int         cycles;
    int         unknown_results;
    int         result_changes;
    logic [9:0] results;
    logic [9:0] held;

    case_name      = "unnamed";
    cycles         = 0;
    result_changes = 0;

    void'($value$plusargs("case=%s", case_name));

    repeat (4) @(negedge clk);
    rst_n          = 1'b1;
    macro.checking = 1'b1;

    repeat (3) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    // The result is sampled at the first rising edge that finds done high, and
    // it must hold from there on.
    do begin
      @(posedge clk);
      cycles++;
    end while (done !== 1'b1 && cycles < CYCLE_LIMIT);
    results = {done, pass, fail_addr, fail_bit};

    unknown_results = 0;
    foreach (results[index]) if ($isunknown(results[index])) unknown_results++;

    // Idle tail, so that a stray access or a late change of the result is seen
    held = results;
    repeat (IDLE_CYCLES) begin
      @(posedge clk);
      if ({done, pass, fail_addr, fail_bit} !== held) result_changes++;
      held = {done, pass, fail_addr, fail_bit};
    end

    $display("result case=%0s done=%0d pass=%0d fail_addr=%0d fail_bit=%0d unknown_results=%0d cycles=%0d result_changes=%0d operations=%0d reads=%0d writes=%0d sequence_errors=%0d window_violations=%0d unknown_pins=%0d late_reads=%0d fault_word=%0d",
             case_name, results[9] === 1'b1, results[8] === 1'b1,
             $isunknown(results[7:4]) ? -1 : int'(results[7:4]),
             $isunknown(results[3:0]) ? -1 : int'(results[3:0]), unknown_results, cycles,
             result_changes, operations, reads, writes, sequence_errors,
             macro.window_violations, macro.unknown_inputs, macro.late_reads, macro.fault_word);
    $finish;
  end

endmodule
