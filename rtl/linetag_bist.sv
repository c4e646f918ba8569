// -----------------------------------------------------------------------------
// linetag_bist.sv    March C- self-test controller of the linetag macro
// -----------------------------------------------------------------------------
// Reset is synchronous: rst_n is sampled on the rising edge like any input and
// must be held low for at least one rising and one falling edge.
module linetag_bist (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  output logic        mem_en,
  output logic        mem_we,
  output logic [3:0]  mem_addr,
  output logic [15:0] mem_data,
  input  logic [15:0] mem_q,
  output logic        done,
  output logic        pass,
  output logic [3:0]  fail_addr,
  output logic [3:0]  fail_bit
);

  // ---------------------------------------------------------------------------
  // March C- elements
  // ---------------------------------------------------------------------------
  // 0  up    w0
  // 1  up    r0 w1
  // 2  up    r1 w0
  // 3  down  r0 w1
  // 4  down  r1 w0
  // 5  up    r0
  localparam logic [2:0] LAST_ELEMENT    = 3'd5;
  localparam logic [2:0] LAST_BACKGROUND = 3'd4;

  function automatic logic [15:0] background_word(input logic [2:0] index);
    case (index)
      3'd1:    background_word = 16'h5555;
      3'd2:    background_word = 16'h3333;
      3'd3:    background_word = 16'h0F0F;
      3'd4:    background_word = 16'h00FF;
      default: background_word = 16'h0000;
    endcase
  endfunction

  function automatic logic single_element(input logic [2:0] element);
    single_element = (element == 3'd0) || (element == LAST_ELEMENT);
  endfunction

  function automatic logic writes(input logic [2:0] element, input logic second);
    writes = (element == 3'd0) || (!single_element(element) && second);
  endfunction

  function automatic logic inverse(input logic [2:0] element, input logic second);
    inverse = !single_element(element) && (second ^ ((element == 3'd2) || (element == 3'd4)));
  endfunction

  function automatic logic descends(input logic [2:0] element);
    descends = (element >= 3'd3) && (element <= 3'd4);
  endfunction

  // ---------------------------------------------------------------------------
  // Sequencer state
  // ---------------------------------------------------------------------------
  logic        running;
  logic [1:0]  draining;
  logic [2:0]  element;
  logic        second;
  logic [3:0]  count;
  logic [2:0]  background;

  logic        running_next;
  logic [1:0]  draining_next;
  logic [2:0]  element_next;
  logic        second_next;
  logic [3:0]  count_next;
  logic [2:0]  background_next;

  // Step through backgrounds, elements, addresses and operations
  always_comb begin
    running_next    = running;
    draining_next   = draining;
    element_next    = element;
    second_next     = second;
    count_next      = count;
    background_next = background;
    if (running) begin
      if (!(single_element(element) || second)) begin
        second_next = 1'b1;
      end else begin
        second_next = 1'b0;
        count_next  = count + 4'd1;
        if (count == 4'd15) begin
          if (element != LAST_ELEMENT) begin
            element_next = element + 3'd1;
          end else begin
            element_next = 3'd0;
            if (background != LAST_BACKGROUND) begin
              background_next = background + 3'd1;
            end else begin
              background_next = 3'd0;
              running_next    = 1'b0;
              draining_next   = 2'd2;
            end
          end
        end
      end
    end else if (draining != 2'd0) begin
      draining_next = draining - 2'd1;
    end else if (start) begin
      running_next = 1'b1;
    end
    if (!rst_n) begin
      running_next    = 1'b0;
      draining_next   = 2'd0;
      element_next    = 3'd0;
      second_next     = 1'b0;
      count_next      = 4'd0;
      background_next = 3'd0;
    end
  end

  // The operation is decoded from the next state and registered with it, so
  // that the half-cycle path to the falling-edge launch is register to register.
  logic        write;
  logic        polarity;
  logic [3:0]  address;
  logic [15:0] data;

  always_ff @(posedge clk) begin
    running    <= running_next;
    draining   <= draining_next;
    element    <= element_next;
    second     <= second_next;
    count      <= count_next;
    background <= background_next;

    write      <= writes(element_next, second_next);
    polarity   <= inverse(element_next, second_next);
    address    <= count_next ^ {4{descends(element_next)}};
    data       <= background_word(background_next) ^ {16{inverse(element_next, second_next)}};
  end

  // ---------------------------------------------------------------------------
  // Macro interface
  // ---------------------------------------------------------------------------
  // EN, WE, A and D are launched on the falling edge, 4 ns from either rising
  // edge, so the macro's 1.0 ns setup and 0.6 ns hold are met with close to
  // 3 ns to spare whatever the clock-to-output delay. A rising-edge launch
  // would need hold buffers on every pin to clear 0.6 ns at the fast corner.
  // These registers copy the state decode and take no reset of their own. They
  // are idle from the first falling edge after the sequencer is reset.
  always_ff @(negedge clk) begin
    mem_en   <= running;
    mem_we   <= write;
    mem_addr <= address;
    mem_data <= data;
  end

  // ---------------------------------------------------------------------------
  // Read check
  // ---------------------------------------------------------------------------
  // The operation that the macro samples at a rising edge is captured in the
  // check stage at that edge. Its Q is valid 4.0 ns later at most and holds
  // past the next rising edge, where the difference from the expected word is
  // registered. The verdict is taken one cycle later again, because Q leaves
  // too little of the cycle at the slow corner for the compare and the
  // lowest-bit encoder together.
  logic        check_read;
  logic [3:0]  check_address;
  logic [2:0]  check_background;
  logic        check_polarity;
  logic [15:0] expected;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      check_read <= 1'b0;
    end else begin
      check_read <= running && !write;
    end
    check_address    <= address;
    check_background <= background;
    check_polarity   <= polarity;
  end

  assign expected = background_word(check_background) ^ {16{check_polarity}};

  // Difference stage
  logic        compare_read;
  logic [3:0]  compare_address;
  logic [15:0] difference;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      compare_read <= 1'b0;
    end else begin
      compare_read <= check_read;
    end
    compare_address <= check_address;
    difference      <= mem_q ^ expected;
  end

  // The match is taken by an if so that an unknown Q counts as a mismatch in
  // simulation. A plain assignment of the compare would carry x and pass.
  logic [3:0]  lowest_bit;
  logic        matched;

  always_comb begin
    if (difference == 16'h0000) matched = 1'b1;
    else                        matched = 1'b0;
    lowest_bit = 4'd0;
    for (int index = 15; index >= 0; index--) begin
      if (difference[index]) lowest_bit = 4'(index);
    end
  end

  // ---------------------------------------------------------------------------
  // Result
  // ---------------------------------------------------------------------------
  logic failed;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      done      <= 1'b0;
      failed    <= 1'b0;
      fail_addr <= 4'd0;
      fail_bit  <= 4'd0;
    end else begin
      if (!running && draining == 2'd0 && start) begin
        done      <= 1'b0;
        failed    <= 1'b0;
        fail_addr <= 4'd0;
        fail_bit  <= 4'd0;
      end
      if (draining == 2'd1) begin
        done <= 1'b1;
      end
      if (compare_read && !matched && !failed) begin
        failed    <= 1'b1;
        fail_addr <= compare_address;
        fail_bit  <= lowest_bit;
      end
    end
  end

  assign pass = done && !failed;

endmodule
