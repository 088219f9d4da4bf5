// Trim logic testbench
`timescale 1ns / 1ps

module trim_logic_tb;

  `include "model_parameters.svh"

  localparam real PERIOD = 1000.0;
  localparam int RANDOM_CASES = 240;
  localparam int WATCHDOG_CYCLES = 40;

  // Tester at trim, 27 C and 3.3 V
  localparam real R_TESTER = 30.0e3;
  localparam real VTRIM = 0.6;

  // Untrimmed process spread and comparator offset
  localparam real SPREAD_LOW = -0.16;
  localparam real SPREAD_HIGH = 0.25;
  localparam real OFFSET_SIGMA = 2.5e-3;

  logic trim_clk = 1'b0;
  logic rst_n = 1'b0;
  logic trim_start = 1'b0;
  logic code_load = 1'b0;
  logic [4:0] code_in = '0;
  logic cmp_out = 1'b0;
  logic [4:0] code;
  logic search, cmp_clk, trim_done, trim_error;

  trim_logic dut (.*);

  // Clock that a case can stop
  logic clock_on = 1'b1;
  always #(PERIOD / 2) if (clock_on) trim_clk = ~trim_clk;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Model of iref, with the half-LSB cell on while search is low
  function automatic real iref(input int value, input logic searching, input real core);
    return 2.0 * core * (64.0 + value + (searching ? 0.0 : 0.5)) / (64.5 + MODEL_CODE_0);
  endfunction

  function automatic real lsb_volts(input real core);
    return 2.0 * core * R_TESTER / (64.5 + MODEL_CODE_0);
  endfunction

  // Code whose iref with the half-LSB cell on lies nearest VTRIM / R_TESTER
  function automatic int best_code(input real core);
    int best = 0;
    for (int value = 1; value < 32; value++) begin
      if (magnitude(iref(value, 1'b0, core) * R_TESTER - VTRIM) < magnitude(iref(best, 1'b0, core) * R_TESTER - VTRIM))
        best = value;
    end
    return best;
  endfunction

  // True when no decision level lies within a quarter LSB of the span from VTRIM to VTRIM + shift
  function automatic bit clear_of_decisions(input real core, input real shift);
    real low, high, level;
    low = VTRIM + (shift < 0.0 ? shift : 0.0) - lsb_volts(core) / 4.0;
    high = VTRIM + (shift > 0.0 ? shift : 0.0) + lsb_volts(core) / 4.0;
    for (int value = 1; value < 32; value++) begin
      level = iref(value, 1'b1, core) * R_TESTER;
      if (level >= low && level <= high) return 1'b0;
    end
    return 1'b1;
  endfunction

  // Tester contact, process and comparator of the running case
  typedef enum {NORMAL, IREF_OPEN, IREF_SHORTED, VTRIM_ABSENT} contact_t;
  contact_t contact = NORMAL;
  real core_current = MODEL_I0;
  real offset = 0.0;
  int strobes = 0;

  // Sample the comparator on the strobe's rising edge
  always @(posedge cmp_clk) begin
    strobes++;
    case (contact)
      NORMAL:       cmp_out <= iref(code, search, core_current) * R_TESTER > VTRIM + offset;
      IREF_OPEN:    cmp_out <= 1'b1;
      IREF_SHORTED: cmp_out <= 1'b0;
      VTRIM_ABSENT: cmp_out <= 1'b1;
    endcase
  end

  int failures = 0;
  int cases = 0;
  int exact_cases = 0;

  task automatic check(input bit good, input string what);
    if (!good) begin
      failures++;
      $display("FAIL %s (code %0d, search %b, trim_done %b, trim_error %b)", what, code, search, trim_done, trim_error);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge trim_clk);
  endtask

  // One search at a process spread and offset, checked against the model's best code
  task automatic run_search(input contact_t kind, input real spread, input real shift);
    int expected;
    int search_cycles;
    bit exact;
    string label;
    contact = kind;
    core_current = MODEL_I0 * (1.0 + spread);
    offset = shift;
    strobes = 0;
    label = $sformatf("%s, I0 %+0.2f%%, offset %+0.3f mV", kind.name(), 100.0 * spread, 1.0e3 * shift);

    @(negedge trim_clk) trim_start = 1'b1;
    cycles(3);
    @(negedge trim_clk) trim_start = 1'b0;
    search_cycles = 0;
    while (!trim_done && search_cycles < WATCHDOG_CYCLES) begin
      @(posedge trim_clk);
      #1;
      if (search) search_cycles++;
    end

    case (kind)
      NORMAL:       expected = best_code(core_current);
      IREF_SHORTED: expected = 31;
      default:      expected = 0;
    endcase
    exact = kind != NORMAL || clear_of_decisions(core_current, shift);
    cases++;
    if (exact) exact_cases++;

    check(trim_done, $sformatf("%s: search never finished", label));
    if (exact)
      check(code == expected, $sformatf("%s: code %0d, best code %0d", label, code, expected));
    else
      check(int'(code) >= expected - 1 && int'(code) <= expected + 1, $sformatf("%s: code %0d, more than 1 LSB from best code %0d", label, code, expected));
    check(trim_error == (code == 0 || code == 31), $sformatf("%s: trim_error wrong at code %0d", label, code));
    check(strobes == 5, $sformatf("%s: %0d strobes, not 5", label, strobes));
    check(search_cycles == 20, $sformatf("%s: search high for %0d cycles, not 20 after its first", label, search_cycles));
    check(!search && !cmp_clk, $sformatf("%s: search or cmp_clk still high after trim_done", label));
  endtask

  // Register write through code_load
  task automatic load_code(input logic [4:0] value, input int edges);
    @(negedge trim_clk) begin
      code_in = value;
      code_load = 1'b1;
    end
    cycles(edges);
    @(negedge trim_clk) code_load = 1'b0;
    code_in = ~value;
  endtask

  integer seed = 2718;
  real spread;
  real shift;

  initial begin
    $display("trim_logic_tb: model I0 %0.4g uA, code_0 %0.3f, N %0.2f", 1.0e6 * MODEL_I0, MODEL_CODE_0, MODEL_N);

    // Reset code
    cycles(2);
    #1 check(code == 5'd16 && !search && !trim_done && !trim_error && !cmp_clk, "reset state");
    @(negedge trim_clk) rst_n = 1'b1;
    cycles(2);
    #1 check(code == 5'd16, "code after reset");

    // Stored code with the clock running, three edges
    for (int value = 0; value < 32; value += 7) begin
      load_code(5'(value), 3);
      cycles(1);
      #1 check(code == 5'(value), $sformatf("code_load of %0d gave %0d", value, code));
    end

    // Stored code with the clock stopped keeps the register
    load_code(5'd9, 3);
    cycles(1);
    clock_on = 1'b0;
    code_in = 5'd27;
    code_load = 1'b1;
    #(5 * PERIOD);
    code_load = 1'b0;
    check(code == 5'd9, "register changed with trim_clk stopped");
    clock_on = 1'b1;
    cycles(2);
    $display("trim_logic_tb: reset and code_load done, failures %0d", failures);

    // Search at the ends of the spread and past them, no offset
    run_search(NORMAL, 0.0, 0.0);
    run_search(NORMAL, SPREAD_LOW, 0.0);
    run_search(NORMAL, SPREAD_HIGH, 0.0);
    run_search(NORMAL, -0.20, 0.0);
    run_search(NORMAL, 0.30, 0.0);
    $display("trim_logic_tb: %0d fixed searches done, failures %0d", cases, failures);

    // Draw process and offset from a fixed seed
    for (int index = 1; index <= RANDOM_CASES; index++) begin
      spread = SPREAD_LOW + (SPREAD_HIGH - SPREAD_LOW) * $dist_uniform(seed, 0, 1000000) / 1.0e6;

      // Redraw an offset of one LSB or more, because the tester's check of the two neighbours covers one LSB
      do shift = 1.0e-6 * $dist_normal(seed, 0, int'(1.0e6 * OFFSET_SIGMA));
      while (magnitude(shift) >= lsb_volts(MODEL_I0 * (1.0 + spread)));

      run_search(NORMAL, spread, shift);
      if (index % 40 == 0) $display("trim_logic_tb: %0d of %0d random searches done, failures %0d", index, RANDOM_CASES, failures);
    end

    // Bad tester contacts
    run_search(IREF_OPEN, 0.0, 0.0);
    run_search(IREF_SHORTED, 0.0, 0.0);
    run_search(VTRIM_ABSENT, 0.0, 0.0);

    // code_load ends a running search
    contact = NORMAL;
    @(negedge trim_clk) trim_start = 1'b1;
    cycles(8);
    check(search, "search did not start");
    load_code(5'd21, 3);
    cycles(1);
    #1 check(!search && !trim_done && code == 5'd21, "code_load during a search");
    trim_start = 1'b0;

    $display("trim_logic_tb: %0d searches checked exactly against the best code, the rest within 1 LSB", exact_cases);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog
  initial begin
    #(1.0e9);
    $display("FAIL watchdog");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
