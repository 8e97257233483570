// ============================================================================
// bist_march.sv : March C- self-test controller for resumeram
// ============================================================================

`timescale 1ns / 1ps

module bist_march (
  input  logic        clk,
  input  logic        reset,
  input  logic        start,
  input  logic        sleep,
  input  logic        mem_ready,
  input  logic [15:0] mem_q,
  output logic        mem_ce,
  output logic        mem_we,
  output logic [3:0]  mem_a,
  output logic [15:0] mem_d,
  output logic        busy,
  output logic        done,
  output logic        pass,
  output logic        fail_valid,
  output logic [3:0]  fail_addr,
  output logic [3:0]  fail_bit
);

  // --------------------------------------------------------------------------
  // March C- elements and data backgrounds
  // --------------------------------------------------------------------------

  localparam logic [2:0] INIT_W0    = 3'd0;
  localparam logic [2:0] UP_R0_W1   = 3'd1;
  localparam logic [2:0] UP_R1_W0   = 3'd2;
  localparam logic [2:0] DOWN_R0_W1 = 3'd3;
  localparam logic [2:0] DOWN_R1_W0 = 3'd4;
  localparam logic [2:0] FINAL_R0   = 3'd5;

  localparam logic [15:0] SOLID        = 16'h0000;
  localparam logic [15:0] CHECKERBOARD = 16'h5555;

  typedef enum logic [1:0] {IDLE, RUN, DRAIN, DONE} state_t;

  state_t      state;
  logic [2:0]  element;
  logic        phase;
  logic [3:0]  address;
  logic        background;
  logic        ready_meta;
  logic        ready_sync;
  logic        read_valid;
  logic        read_value;
  logic        read_background;
  logic [3:0]  read_address;
  logic        compare_valid;
  logic        compare_value;
  logic        compare_background;
  logic [3:0]  compare_address;

  function automatic logic descends(input logic [2:0] march_element);
    return (march_element == DOWN_R0_W1) || (march_element == DOWN_R1_W0);
  endfunction

  function automatic logic [15:0] word_of(input logic background_select, input logic inverse);
    return (background_select ? CHECKERBOARD : SOLID) ^ {16{inverse}};
  endfunction

  // --------------------------------------------------------------------------
  // Operation on the macro pins
  // --------------------------------------------------------------------------

  logic is_write;
  logic value;
  logic descending;
  logic two_operations;
  logic last_address;
  logic element_end;
  logic last_operation;
  logic allowed;

  assign is_write       = (element == INIT_W0) || phase;
  assign value          = is_write ? element[0] : ~element[0];
  assign descending     = descends(element);
  assign two_operations = (element != INIT_W0) && (element != FINAL_R0);
  assign last_address   = descending ? (address == 4'd0) : (address == 4'd15);
  assign element_end    = (!two_operations || phase) && last_address;
  assign last_operation = element_end && (element == FINAL_R0) && background;

  // READY is synchronised and cleared in sleep, so no operation is issued
  // until READY has been seen high after a wake.
  assign allowed = !sleep && ready_sync;

  assign mem_we = is_write;
  assign mem_a  = address;
  assign mem_d  = word_of(background, value);

  // --------------------------------------------------------------------------
  // READY synchroniser
  // --------------------------------------------------------------------------

  always_ff @(posedge clk) begin
    if (reset) begin
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
    end else begin
      ready_meta <= mem_ready && !sleep;
      ready_sync <= ready_meta && !sleep;
    end
  end

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  always_ff @(posedge clk) begin
    if (reset) begin
      state      <= IDLE;
      element    <= INIT_W0;
      phase      <= 1'b0;
      address    <= 4'd0;
      background <= 1'b0;
      mem_ce     <= 1'b0;
    end else begin
      case (state)
        IDLE, DONE: begin
          mem_ce <= 1'b0;
          if (start) begin
            state      <= RUN;
            element    <= INIT_W0;
            phase      <= 1'b0;
            address    <= 4'd0;
            background <= 1'b0;
          end
        end

        RUN: begin
          mem_ce <= allowed && !(mem_ce && last_operation);
          if (mem_ce) begin
            if (last_operation) begin
              state <= DRAIN;
            end else if (two_operations && !phase) begin
              phase <= 1'b1;
            end else begin
              phase <= 1'b0;
              if (!last_address) begin
                address <= address + (descending ? 4'd15 : 4'd1);
              end else if (element == FINAL_R0) begin
                element    <= INIT_W0;
                address    <= 4'd0;
                background <= 1'b1;
              end else begin
                element <= element + 3'd1;
                address <= descends(element + 3'd1) ? 4'd15 : 4'd0;
              end
            end
          end
        end

        // The last read is compared at the edge that leaves DRAIN.
        DRAIN: begin
          mem_ce <= 1'b0;
          if (!read_valid) state <= DONE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Read check
  // --------------------------------------------------------------------------
  // Q is registered at the edge after the macro takes the read, 20 ns after
  // its launch against 12 ns of access, and compared in the cycle after that,
  // so the compare does not sit behind the macro's access time.

  logic [15:0] q_sample;
  logic [15:0] expected;
  logic [15:0] mismatch;
  logic [3:0]  first_bit;

  assign expected = word_of(compare_background, compare_value);

  // Case inequality, so that an unknown Q counts as a miscompare in
  // simulation. Synthesis treats it as an ordinary inequality.
  always_comb begin
    for (int bit_index = 0; bit_index < 16; bit_index++)
      mismatch[bit_index] = q_sample[bit_index] !== expected[bit_index];
  end

  always_comb begin
    first_bit = 4'd0;
    for (int bit_index = 15; bit_index >= 0; bit_index--)
      if (mismatch[bit_index]) first_bit = 4'(bit_index);
  end

  always_ff @(posedge clk) begin
    if (reset) begin
      read_valid         <= 1'b0;
      read_value         <= 1'b0;
      read_background    <= 1'b0;
      read_address       <= 4'd0;
      compare_valid      <= 1'b0;
      compare_value      <= 1'b0;
      compare_background <= 1'b0;
      compare_address    <= 4'd0;
      q_sample           <= 16'd0;
      fail_valid         <= 1'b0;
      fail_addr          <= 4'd0;
      fail_bit           <= 4'd0;
    end else begin
      read_valid         <= (state == RUN) && mem_ce && !is_write;
      read_value         <= value;
      read_background    <= background;
      read_address       <= address;
      compare_valid      <= read_valid;
      compare_value      <= read_value;
      compare_background <= read_background;
      compare_address    <= read_address;
      q_sample           <= mem_q;

      if (!busy && start) begin
        fail_valid <= 1'b0;
        fail_addr  <= 4'd0;
        fail_bit   <= 4'd0;
      end else if (compare_valid && (|mismatch) && !fail_valid) begin
        fail_valid <= 1'b1;
        fail_addr  <= compare_address;
        fail_bit   <= first_bit;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Status
  // --------------------------------------------------------------------------

  assign busy = (state == RUN) || (state == DRAIN);
  assign done = state == DONE;
  assign pass = done && !fail_valid;

endmodule
