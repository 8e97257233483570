// ============================================================================
// bist_tb.sv : March C- controller testbench on the macro model
// ============================================================================

`timescale 1ns / 1ps

module bist_tb;

  localparam real PERIOD_NS    = 20.0;
  localparam int  MAX_CYCLES   = 2000;
  localparam int  SLEEP_CYCLES = 6;
  localparam real SLOW_WAKE_NS = 90.0;
  localparam int  OUTPUTS      = 10;

  // --------------------------------------------------------------------------
  // Controller and macro model
  // --------------------------------------------------------------------------

  logic        clk = 1'b0;
  logic        reset;
  logic        start;
  logic        sleep;
  logic        ready;
  logic [15:0] q;
  logic        ce;
  logic        we;
  logic [3:0]  address;
  logic [15:0] data;
  logic        busy;
  logic        done;
  logic        pass;
  logic        fail_valid;
  logic [3:0]  fail_addr;
  logic [3:0]  fail_bit;

  always #(PERIOD_NS / 2) clk = ~clk;

  bist_march controller (
    .clk        (clk),
    .reset      (reset),
    .start      (start),
    .sleep      (sleep),
    .mem_ready  (ready),
    .mem_q      (q),
    .mem_ce     (ce),
    .mem_we     (we),
    .mem_a      (address),
    .mem_d      (data),
    .busy       (busy),
    .done       (done),
    .pass       (pass),
    .fail_valid (fail_valid),
    .fail_addr  (fail_addr),
    .fail_bit   (fail_bit)
  );

  resumeram_model memory (
    .CLK   (clk),
    .CE    (ce),
    .WE    (we),
    .A     (address),
    .D     (data),
    .Q     (q),
    .TRIM  (3'd4),
    .SLEEP (sleep),
    .READY (ready)
  );

  // --------------------------------------------------------------------------
  // Output checks
  // --------------------------------------------------------------------------

  int unknown_count = 0;
  int breach_count  = 0;
  int failure_count = 0;
  int case_count    = 0;
  bit monitoring    = 1'b0;
  bit reported [OUTPUTS];

  function automatic logic [15:0] output_value(input int index);
    case (index)
      0: return {15'd0, ce};
      1: return {15'd0, we};
      2: return {12'd0, address};
      3: return data;
      4: return {15'd0, busy};
      5: return {15'd0, done};
      6: return {15'd0, pass};
      7: return {15'd0, fail_valid};
      8: return {12'd0, fail_addr};
      default: return {12'd0, fail_bit};
    endcase
  endfunction

  function automatic string output_name(input int index);
    case (index)
      0: return "mem_ce";
      1: return "mem_we";
      2: return "mem_a";
      3: return "mem_d";
      4: return "busy";
      5: return "done";
      6: return "pass";
      7: return "fail_valid";
      8: return "fail_addr";
      default: return "fail_bit";
    endcase
  endfunction

  function automatic bit unknown(input logic [15:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic reset_test();
    for (int index = 0; index < OUTPUTS; index++) begin
      $display("reset output=%s value=%b unknown=%0d", output_name(index), output_value(index),
               unknown(output_value(index)));
      if (unknown(output_value(index))) unknown_count++;
    end
  endtask

  always @(negedge clk) begin
    if (monitoring) begin
      for (int index = 0; index < OUTPUTS; index++) begin
        if (unknown(output_value(index)) && !reported[index]) begin
          $display("unknown output=%s time=%0.1f", output_name(index), $realtime);
          reported[index] = 1'b1;
          unknown_count++;
        end
      end
    end
  end

  // The controller must never clock an operation into a sleeping or waking macro.
  always @(posedge clk) begin
    if (monitoring && ce === 1'b1 && (sleep !== 1'b0 || ready !== 1'b1)) begin
      $display("breach time=%0.1f sleep=%b ready=%b", $realtime, sleep, ready);
      breach_count++;
    end
  end

  // --------------------------------------------------------------------------
  // Sequences
  // --------------------------------------------------------------------------

  function automatic int fault_code(input string kind);
    if (kind == "none")           return memory.NONE;
    if (kind == "stuck0")         return memory.STUCK0;
    if (kind == "stuck1")         return memory.STUCK1;
    if (kind == "no_rise")        return memory.NO_RISE;
    if (kind == "no_fall")        return memory.NO_FALL;
    if (kind == "invert_on_rise") return memory.INVERT_ON_RISE;
    if (kind == "invert_on_fall") return memory.INVERT_ON_FALL;
    if (kind == "rise_forces0")   return memory.RISE_FORCES0;
    if (kind == "rise_forces1")   return memory.RISE_FORCES1;
    if (kind == "fall_forces0")   return memory.FALL_FORCES0;
    if (kind == "fall_forces1")   return memory.FALL_FORCES1;
    return -1;
  endfunction

  task automatic apply_reset();
    @(negedge clk);
    reset = 1'b1;
    start = 1'b0;
    repeat (2) @(negedge clk);
    reset = 1'b0;
  endtask

  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // SLEEP moves 5 ns after a CLK rise going in and 3 ns after one coming out,
  // well clear of the set-up window before the next rise.
  task automatic enter_sleep();
    @(posedge clk);
    #5 sleep = 1'b1;
  endtask

  task automatic leave_sleep();
    @(posedge clk);
    #3 sleep = 1'b0;
  endtask

  task automatic run_case(input string name, input string scenario, input string kind,
                          input int word, input int bit_index,
                          input int aggressor_word, input int aggressor_bit);
    int    code;
    int    cycles;
    int    breaches_before;
    string result;
    string verdict;

    code = fault_code(kind);
    if (code < 0) $fatal(1, "bench_error unknown fault kind %s in case %s", kind, name);
    if (scenario != "plain" && scenario != "wake" && scenario != "late_start" && scenario != "slow_wake")
      $fatal(1, "bench_error unknown scenario %s in case %s", scenario, name);

    if (scenario != "plain") enter_sleep();
    apply_reset();
    memory.clear_faults();
    memory.clear_violations();
    breaches_before = breach_count;
    if (code != memory.NONE) memory.add_fault(code, word, bit_index, aggressor_word, aggressor_bit);

    memory.wake_ns = scenario == "slow_wake" ? SLOW_WAKE_NS : memory.WAKE_NS;
    if (scenario == "wake" || scenario == "slow_wake") begin
      pulse_start();
      repeat (SLEEP_CYCLES) @(negedge clk);
      leave_sleep();
    end else if (scenario == "late_start") begin
      repeat (SLEEP_CYCLES) @(negedge clk);
      leave_sleep();
      pulse_start();
    end else begin
      pulse_start();
    end

    cycles = 0;
    while (!done && cycles < MAX_CYCLES) begin
      @(negedge clk);
      cycles++;
    end

    if (!done)
      result = "timeout";
    else if (pass === 1'b1 && fail_valid === 1'b0)
      result = "pass";
    else if (pass === 1'b0 && fail_valid === 1'b1)
      result = "fail";
    else
      result = "inconsistent";

    if (result == "timeout" || result == "inconsistent")
      verdict = result;
    else if (memory.violations != 0 || breach_count != breaches_before)
      verdict = "rule";
    else if (code == memory.NONE)
      verdict = result == "pass" ? "passed" : "false_alarm";
    else if (result == "pass")
      verdict = "undetected";
    else if (fail_addr == word[3:0] && fail_bit == bit_index[3:0])
      verdict = "detected";
    else
      verdict = "mislocated";

    if (verdict != "passed" && verdict != "detected") failure_count++;
    case_count++;
    $display("case name=%s scenario=%s fault=%s result=%s fail_addr=%0d fail_bit=%0d violations=%0d cycles=%0d verdict=%s",
             name, scenario, kind, result, fail_addr, fail_bit,
             memory.violations + breach_count - breaches_before, cycles, verdict);
  endtask

  // --------------------------------------------------------------------------
  // Reset test, then every case of the list
  // --------------------------------------------------------------------------

  initial begin
    string path;
    string line;
    string name;
    string scenario;
    string kind;
    int    file;
    int    fields;
    int    word;
    int    bit_index;
    int    aggressor_word;
    int    aggressor_bit;

    reset = 1'b1;
    start = 1'b0;
    sleep = 1'b0;

    if (!$value$plusargs("cases=%s", path)) $fatal(1, "bench_error no +cases= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "bench_error cannot open %s", path);

    apply_reset();
    reset_test();
    monitoring = 1'b1;

    while (!$feof(file)) begin
      if ($fgets(line, file) == 0) continue;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%s %s %s %d %d %d %d", name, scenario, kind,
                       word, bit_index, aggressor_word, aggressor_bit);
      if (fields != 7) $fatal(1, "bench_error unreadable case line: %s", line);
      for (int index = 0; index < OUTPUTS; index++) reported[index] = 1'b0;
      run_case(name, scenario, kind, word, bit_index, aggressor_word, aggressor_bit);
    end
    $fclose(file);

    $display("bench_end cases=%0d failures=%0d unknown=%0d", case_count, failure_count, unknown_count);
    $finish(0);
  end

endmodule
