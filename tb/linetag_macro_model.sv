// -----------------------------------------------------------------------------
// linetag_macro_model.sv    Behavioural linetag macro with fault injection
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module linetag_macro_model (
  input  logic        clk,
  input  logic        en,
  input  logic        we,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  output logic [15:0] q
);

  localparam int WORDS     = 16;

  // Datasheet timing
  localparam int ACCESS_PS = 4000;
  localparam int SETUP_PS  = 1000;
  localparam int HOLD_PS   = 600;

  typedef enum {
    NO_FAULT, STUCK, TRANSITION, DECODER_ALIAS, DECODER_NONE, DECODER_DOUBLE,
    COUPLING_IDEMPOTENT, COUPLING_INVERSION, READ_FLIP, READ_UNKNOWN
  } fault_kind_t;

  // ---------------------------------------------------------------------------
  // Storage and fault
  // ---------------------------------------------------------------------------
  logic [15:0] words [WORDS];

  fault_kind_t fault_kind     = NO_FAULT;
  string       fault_name     = "none";
  int          victim_word    = 0;
  int          victim_bit     = 0;
  int          aggressor_word = 0;
  int          aggressor_bit  = 0;
  int          fault_value    = 0;
  bit          rising         = 1'b1;
  int          fault_address  = 0;
  int          target_word    = 0;
  logic [15:0] float_word     = 16'h0000;
  int          fault_read     = 0;

  // Checks, counted once the bench sets checking after reset
  bit          checking          = 1'b0;
  int          window_violations = 0;
  int          unknown_inputs    = 0;
  int          late_reads        = 0;
  int          read_count        = 0;
  int          fault_word        = -1;

  function automatic bit in_range(input int value, input int limit);
    return value >= 0 && value < limit;
  endfunction

  // Cells power up to a fixed pseudo-random pattern, and Q is unknown until
  // the first read. A cell left at x would hide which bit a fault reaches.
  initial begin
    string edge_name;
    int    seed;

    seed = 1;
    void'($value$plusargs("seed=%d", seed));
    q = 'x;
    foreach (words[index]) words[index] = 16'($random(seed));

    void'($value$plusargs("fault=%s", fault_name));
    void'($value$plusargs("victim_word=%d", victim_word));
    void'($value$plusargs("victim_bit=%d", victim_bit));
    void'($value$plusargs("aggressor_word=%d", aggressor_word));
    void'($value$plusargs("aggressor_bit=%d", aggressor_bit));
    void'($value$plusargs("value=%d", fault_value));
    void'($value$plusargs("address=%d", fault_address));
    void'($value$plusargs("target_word=%d", target_word));
    void'($value$plusargs("float_word=%h", float_word));
    void'($value$plusargs("read=%d", fault_read));
    if ($value$plusargs("edge=%s", edge_name)) begin
      if (edge_name == "rise")      rising = 1'b1;
      else if (edge_name == "fall") rising = 1'b0;
      else $fatal(1, "macro model: unknown edge %s", edge_name);
    end

    // Icarus mis-compiles a case on a string, so the name is matched by ifs
    if      (fault_name == "none")                fault_kind = NO_FAULT;
    else if (fault_name == "stuck")               fault_kind = STUCK;
    else if (fault_name == "transition")          fault_kind = TRANSITION;
    else if (fault_name == "decoder_alias")       fault_kind = DECODER_ALIAS;
    else if (fault_name == "decoder_none")        fault_kind = DECODER_NONE;
    else if (fault_name == "decoder_double")      fault_kind = DECODER_DOUBLE;
    else if (fault_name == "coupling_idempotent") fault_kind = COUPLING_IDEMPOTENT;
    else if (fault_name == "coupling_inversion")  fault_kind = COUPLING_INVERSION;
    else if (fault_name == "read_flip")           fault_kind = READ_FLIP;
    else if (fault_name == "read_unknown")        fault_kind = READ_UNKNOWN;
    else $fatal(1, "macro model: unknown fault %s", fault_name);

    if (!in_range(victim_word, WORDS) || !in_range(aggressor_word, WORDS)
        || !in_range(target_word, WORDS) || !in_range(fault_address, WORDS)
        || !in_range(victim_bit, 16) || !in_range(aggressor_bit, 16) || !in_range(fault_value, 2))
      $fatal(1, "macro model: fault cell, address or value out of range");
    if ((fault_kind == READ_FLIP || fault_kind == READ_UNKNOWN) && fault_read < 1)
      $fatal(1, "macro model: a read fault needs +read from 1 on");

    if (fault_kind == STUCK) words[victim_word][victim_bit] = fault_value[0];
  end

  // ---------------------------------------------------------------------------
  // Decoder
  // ---------------------------------------------------------------------------
  function automatic logic [WORDS-1:0] selected_words(input logic [3:0] address);
    logic [WORDS-1:0] selection = '0;
    selection[address] = 1'b1;
    if (address == fault_address) begin
      case (fault_kind)
        DECODER_ALIAS:  selection = WORDS'(1) << target_word;
        DECODER_NONE:   selection = '0;
        DECODER_DOUBLE: selection[target_word] = 1'b1;
        default: ;
      endcase
    end
    return selection;
  endfunction

  // A read of no word returns the word that the sense amplifiers' offsets give
  // with both bitlines precharged, and a read of two words the wired AND,
  // because a cell holding 0 discharges its bitline whichever row it is on.
  function automatic logic [15:0] read_word(input logic [3:0] address);
    logic [WORDS-1:0] selection = selected_words(address);
    logic [15:0]      value     = '1;
    if (selection == '0) return float_word;
    for (int word = 0; word < WORDS; word++) begin
      if (selection[word]) value &= words[word];
    end
    return value;
  endfunction

  // ---------------------------------------------------------------------------
  // Cell faults
  // ---------------------------------------------------------------------------
  task automatic write_word(input int word, input logic [15:0] value);
    logic [15:0] previous = words[word];
    logic        aggressor_old;
    logic        aggressor_new;

    if (fault_kind == TRANSITION && word == victim_word) begin
      if (rising && value[victim_bit] === 1'b1 && previous[victim_bit] !== 1'b1)
        value[victim_bit] = previous[victim_bit];
      if (!rising && value[victim_bit] === 1'b0 && previous[victim_bit] !== 1'b0)
        value[victim_bit] = previous[victim_bit];
    end
    if (fault_kind == STUCK && word == victim_word) value[victim_bit] = fault_value[0];
    words[word] = value;

    // Coupling acts after the write, so within one word the aggressor's
    // effect overrides the data written to the victim.
    if ((fault_kind == COUPLING_IDEMPOTENT || fault_kind == COUPLING_INVERSION)
        && word == aggressor_word) begin
      aggressor_old = previous[aggressor_bit];
      aggressor_new = value[aggressor_bit];
      if (rising ? (aggressor_old === 1'b0 && aggressor_new === 1'b1)
                 : (aggressor_old === 1'b1 && aggressor_new === 1'b0)) begin
        if (fault_kind == COUPLING_IDEMPOTENT)
          words[victim_word][victim_bit] = fault_value[0];
        else
          words[victim_word][victim_bit] = ~words[victim_word][victim_bit];
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  // Read faults
  // ---------------------------------------------------------------------------
  // Reads are counted from 1 once checking is set. The faulty read returns
  // the stored word with one bit inverted, or an unknown word, and the cells
  // keep their contents.
  function automatic logic [15:0] faulty_read(input logic [15:0] value);
    if (fault_kind == READ_FLIP)    value[victim_bit] = ~value[victim_bit];
    if (fault_kind == READ_UNKNOWN) value = 'x;
    return value;
  endfunction

  // ---------------------------------------------------------------------------
  // Access
  // ---------------------------------------------------------------------------
  // Q goes unknown at the edge of a read and holds the word from the access
  // time on, through writes and idle cycles, until the next read.
  logic previous_read = 1'b0;

  always @(posedge clk) begin
    logic [WORDS-1:0] selection;
    logic [15:0]      value;

    if (checking && previous_read && $isunknown(q)) late_reads++;
    previous_read = 1'b0;

    if (en === 1'b1 && we === 1'b1) begin
      selection = selected_words(a);
      for (int word = 0; word < WORDS; word++) begin
        if (selection[word]) write_word(word, d);
      end
    end else if (en === 1'b1 && we === 1'b0) begin
      value = read_word(a);
      if (checking) begin
        read_count++;
        if (read_count == fault_read && (fault_kind == READ_FLIP || fault_kind == READ_UNKNOWN)) begin
          value      = faulty_read(value);
          fault_word = a;
        end
      end
      q <= 'x;
      q <= #(ACCESS_PS) value;
      // The unknown word of a read fault is no late read
      previous_read = !(fault_kind == READ_UNKNOWN && read_count == fault_read);
    end
  end

  // ---------------------------------------------------------------------------
  // Input window
  // ---------------------------------------------------------------------------
  // EN is held to the window at every edge, and WE, A and D at edges that
  // sample EN high.
  time enable_change = 0;
  time input_change  = 0;
  time edge_time     = 0;
  bit  edge_seen     = 1'b0;
  bit  enabled_edge  = 1'b0;

  always @(en) begin
    if (checking && edge_seen && $time - edge_time < HOLD_PS) window_violations++;
    enable_change = $time;
  end

  always @(we or a or d) begin
    if (checking && edge_seen && enabled_edge && $time - edge_time < HOLD_PS) window_violations++;
    input_change = $time;
  end

  always @(posedge clk) begin
    if (checking) begin
      if ($time - enable_change < SETUP_PS) window_violations++;
      if (en === 1'b1 && $time - input_change < SETUP_PS) window_violations++;
      if ($isunknown(en)) unknown_inputs++;
      if (en === 1'b1 && ($isunknown(we) || $isunknown(a) || $isunknown(d))) unknown_inputs++;
    end
    edge_time    = $time;
    edge_seen    = 1'b1;
    enabled_edge = (en === 1'b1);
  end

endmodule
