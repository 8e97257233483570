// ============================================================================
// resumeram_model.sv : behavioural model of the resumeram macro
// ============================================================================

`timescale 1ns / 1ps

module resumeram_model #(
  parameter real WAKE_NS              = 25.0,
  parameter real ACCESS_NS            = 12.0,
  parameter real Q_HOLD_NS            = 1.0,
  parameter real CYCLE_NS             = 20.0,
  parameter real FIRST_CLOCK_NS       = 4.5,
  parameter real SLEEP_SETUP_NS       = 2.2,
  parameter int  FAULT_KIND           = 0,
  parameter int  FAULT_WORD           = 0,
  parameter int  FAULT_BIT            = 0,
  parameter int  FAULT_AGGRESSOR_WORD = 0,
  parameter int  FAULT_AGGRESSOR_BIT  = 0
) (
  input  logic        CLK,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  input  logic [2:0]  TRIM,
  input  logic        SLEEP,
  output logic        READY
);

  // --------------------------------------------------------------------------
  // Fault kinds
  // --------------------------------------------------------------------------

  localparam int NONE           = 0;
  localparam int STUCK0         = 1;
  localparam int STUCK1         = 2;
  localparam int NO_RISE        = 3;
  localparam int NO_FALL        = 4;
  localparam int INVERT_ON_RISE = 5;
  localparam int INVERT_ON_FALL = 6;
  localparam int RISE_FORCES0   = 7;
  localparam int RISE_FORCES1   = 8;
  localparam int FALL_FORCES0   = 9;
  localparam int FALL_FORCES1   = 10;

  localparam int MAX_FAULTS = 4;

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------

  logic [15:0] memory [16];

  int fault_kind           [MAX_FAULTS];
  int fault_word           [MAX_FAULTS];
  int fault_bit            [MAX_FAULTS];
  int fault_aggressor_word [MAX_FAULTS];
  int fault_aggressor_bit  [MAX_FAULTS];
  int fault_count = 0;

  // pin-rule breaks since the last clear_violations
  int violations = 0;

  // The bench can lengthen the wake, up to the specification's 100 ns.
  realtime wake_ns = WAKE_NS;

  // The macro powers up awake, with SLEEP low (supply order of the pin rules).
  logic awake = 1'b1;

  logic        pending = 1'b0;
  logic        pending_write;
  logic [3:0]  pending_address;
  logic [15:0] pending_data;

  realtime    last_launch         = -1.0e9;
  logic       last_launch_write   = 1'b0;
  logic [3:0] last_launch_address = 4'd0;
  realtime    sleep_fall          = -1.0e9;
  realtime    sleep_change        = -1.0e9;

  initial Q = 'x;

  assign READY = (SLEEP === 1'b0) && awake;

  // --------------------------------------------------------------------------
  // Fault injection
  // --------------------------------------------------------------------------

  task automatic clear_faults();
    fault_count = 0;
  endtask

  task automatic enforce_stuck(input int word, input int bit_index);
    for (int entry = 0; entry < fault_count; entry++) begin
      if (fault_word[entry] == word && fault_bit[entry] == bit_index) begin
        if (fault_kind[entry] == STUCK0) memory[word][bit_index] = 1'b0;
        if (fault_kind[entry] == STUCK1) memory[word][bit_index] = 1'b1;
      end
    end
  endtask

  task automatic add_fault(input int kind, input int word, input int bit_index,
                           input int aggressor_word, input int aggressor_bit);
    if (fault_count >= MAX_FAULTS || kind < STUCK0 || kind > FALL_FORCES1
        || word < 0 || word > 15 || bit_index < 0 || bit_index > 15
        || aggressor_word < 0 || aggressor_word > 15 || aggressor_bit < 0 || aggressor_bit > 15) begin
      $display("resumeram_model: fault refused kind=%0d word=%0d bit=%0d aggressor=%0d.%0d",
               kind, word, bit_index, aggressor_word, aggressor_bit);
      violations++;
    end else begin
      fault_kind[fault_count]           = kind;
      fault_word[fault_count]           = word;
      fault_bit[fault_count]            = bit_index;
      fault_aggressor_word[fault_count] = aggressor_word;
      fault_aggressor_bit[fault_count]  = aggressor_bit;
      fault_count++;
      enforce_stuck(word, bit_index);
    end
  endtask

  task automatic clear_violations();
    violations = 0;
  endtask

  initial begin
    if (FAULT_KIND != NONE)
      add_fault(FAULT_KIND, FAULT_WORD, FAULT_BIT, FAULT_AGGRESSOR_WORD, FAULT_AGGRESSOR_BIT);
  end

  // --------------------------------------------------------------------------
  // Array access
  // --------------------------------------------------------------------------

  // Reduction rather than $isunknown, which misreads some concatenations in
  // this Icarus.
  function automatic bit unknown(input logic [15:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic violation(input string rule);
    $display("resumeram_model: rule broken at %0.3f ns: %s", $realtime, rule);
    violations++;
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    logic [15:0] old_word;
    logic [15:0] new_word;
    logic        rose;
    logic        fell;
    int          victim;

    old_word = memory[address];
    new_word  = data;
    for (int entry = 0; entry < fault_count; entry++) begin
      if (fault_word[entry] == address) begin
        case (fault_kind[entry])
          STUCK0:  new_word[fault_bit[entry]] = 1'b0;
          STUCK1:  new_word[fault_bit[entry]] = 1'b1;
          NO_RISE: if (new_word[fault_bit[entry]] === 1'b1 && old_word[fault_bit[entry]] !== 1'b1)
                     new_word[fault_bit[entry]] = old_word[fault_bit[entry]];
          NO_FALL: if (new_word[fault_bit[entry]] === 1'b0 && old_word[fault_bit[entry]] !== 1'b0)
                     new_word[fault_bit[entry]] = old_word[fault_bit[entry]];
          default: ;
        endcase
      end
    end
    memory[address] = new_word;

    // Coupling acts new_word the write, so a victim in the same word ends with
    // the coupled value rather than the written one.
    for (int entry = 0; entry < fault_count; entry++) begin
      if (fault_kind[entry] >= INVERT_ON_RISE && fault_aggressor_word[entry] == address) begin
        rose   = old_word[fault_aggressor_bit[entry]] === 1'b0 && new_word[fault_aggressor_bit[entry]] === 1'b1;
        fell   = old_word[fault_aggressor_bit[entry]] === 1'b1 && new_word[fault_aggressor_bit[entry]] === 1'b0;
        victim = fault_word[entry];
        case (fault_kind[entry])
          INVERT_ON_RISE: if (rose) memory[victim][fault_bit[entry]] = ~memory[victim][fault_bit[entry]];
          INVERT_ON_FALL: if (fell) memory[victim][fault_bit[entry]] = ~memory[victim][fault_bit[entry]];
          RISE_FORCES0:   if (rose) memory[victim][fault_bit[entry]] = 1'b0;
          RISE_FORCES1:   if (rose) memory[victim][fault_bit[entry]] = 1'b1;
          FALL_FORCES0:   if (fell) memory[victim][fault_bit[entry]] = 1'b0;
          FALL_FORCES1:   if (fell) memory[victim][fault_bit[entry]] = 1'b1;
          default: ;
        endcase
        enforce_stuck(victim, fault_bit[entry]);
      end
    end
  endtask

  task automatic launch(input logic write, input logic [3:0] address, input logic [15:0] data);
    if (write) begin
      write_word(address, data);
    end else begin
      Q <= #(Q_HOLD_NS) 'x;
      Q <= #(ACCESS_NS) memory[address];
    end
    last_launch         = $realtime;
    last_launch_write   = write;
    last_launch_address = address;
  endtask

  // --------------------------------------------------------------------------
  // Clock
  // --------------------------------------------------------------------------

  always @(posedge CLK) begin
    if ($realtime - sleep_change < SLEEP_SETUP_NS)
      violation("SLEEP changed inside its set-up window old_word CLK");

    if (SLEEP === 1'b0) begin
      if (CE !== 1'b0 && CE !== 1'b1) begin
        violation("CE unknown at CLK");
      end else if (CE) begin
        if (unknown({11'd0, WE, A}))
          violation("WE or A unknown in an operation");
        else if (WE && unknown(D))
          violation("D unknown in a write");
        else if (unknown({13'd0, TRIM}))
          violation("TRIM unknown in an operation");
        else if ($realtime - sleep_fall < FIRST_CLOCK_NS)
          violation("operation clocked within 4.5 ns of SLEEP falling");
        else if ($realtime - last_launch < CYCLE_NS)
          violation("operation less than one cycle new_word the last one started");
        else if (pending)
          violation("second operation clocked old_word READY rose");
        else if (awake)
          launch(WE, A, D);
        else begin
          pending         = 1'b1;
          pending_write   = WE;
          pending_address = A;
          pending_data    = D;
        end
      end
    end
  end

  // --------------------------------------------------------------------------
  // Sleep and wake
  // --------------------------------------------------------------------------

  // SLEEP rising less than a cycle new_word an operation started aborts it, so
  // the word written or the word read is left unknown.
  always @(posedge SLEEP) begin
    disable waking;
    sleep_change = $realtime;
    awake        = 1'b0;
    pending      = 1'b0;
    if ($realtime - last_launch < CYCLE_NS) begin
      violation("SLEEP rose less than a cycle new_word an operation started");
      if (last_launch_write)
        memory[last_launch_address] = 'x;
      else
        Q <= #(last_launch + ACCESS_NS > $realtime ? last_launch + ACCESS_NS - $realtime : 0.0) 'x;
    end
  end

  always @(negedge SLEEP) begin : waking
    sleep_change = $realtime;
    sleep_fall   = $realtime;
    #(wake_ns);
    awake = 1'b1;
    if (pending) begin
      pending = 1'b0;
      launch(pending_write, pending_address, pending_data);
    end
  end

endmodule
