// ------------------------------------------------------------------------------
// bank_model_tb.sv  write-cycle workloads on the sram1k model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module bank_model_tb;

  localparam real PERIOD_NS   = 20.0;
  localparam real LAUNCH_NS   = 0.3;
  localparam int  BANKS       = 4;
  localparam int  MACRO_WORDS = 64;
  localparam int  WORDS       = BANKS * MACRO_WORDS;
  localparam int  FAILED      = 5;

  logic        CLK = 1'b0;
  logic [3:0]  RD = 4'd0;
  logic [3:0]  WR = 4'd0;
  logic        FIRST = 1'b0;
  logic [3:0]  ROW = 4'd0;
  logic [3:0]  WSEL = 4'd0;
  logic [3:0]  DIN = 4'd0;
  logic [15:0] DOUT;
  logic [3:0]  DONE;
  real         vdd = 0.9;
  real         vwwl_low = 0.75;
  real         vss = 0.0;

  sram1k_model dut (
      .CLK, .RD, .WR, .FIRST, .ROW, .WSEL, .DIN, .DOUT, .DONE,
      .VDD(vdd), .VWWL_LOW(vwwl_low), .VSS(vss)
  );

  always #(PERIOD_NS / 2) CLK = !CLK;

  // ----------------------------------------------------------------------------
  // Macro access
  // ----------------------------------------------------------------------------
  // Word address is bank[7:6], row[5:2], word[1:0]. A generate index must be
  // constant, so each access picks its macro by a case.

  function automatic logic peek(input int address, input int bit_index);
    int row, column;
    row = (address % MACRO_WORDS) >> 2;
    column = 4 * bit_index + address % 4;
    case (address / MACRO_WORDS)
      0: return dut.bank[0].corner.macro.peek(row, column);
      1: return dut.bank[1].corner.macro.peek(row, column);
      2: return dut.bank[2].corner.macro.peek(row, column);
      default: return dut.bank[3].corner.macro.peek(row, column);
    endcase
  endfunction

  function automatic int seed_of(input int number);
    case (number)
      0: return dut.bank[0].corner.macro.seed;
      1: return dut.bank[1].corner.macro.seed;
      2: return dut.bank[2].corner.macro.seed;
      default: return dut.bank[3].corner.macro.seed;
    endcase
  endfunction

  // ----------------------------------------------------------------------------
  // Tallies
  // ----------------------------------------------------------------------------

  int histogram [1:FAILED];
  int writes = 0;
  int reads = 0;
  int data_errors = 0;
  int read_errors = 0;
  int most_cycles = 0;

  longint unsigned stimulus_state;

  function automatic int next_random(input int limit);
    stimulus_state = stimulus_state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return int'((stimulus_state >> 33) % 64'(limit));
  endfunction

  // ----------------------------------------------------------------------------
  // Macro cycles as the controller gives them
  // ----------------------------------------------------------------------------
  // Each task starts at a CLK rise, launches the inputs 0.3 ns later and
  // returns at the next rise, where DOUT and DONE are still held. RD and WR
  // reach the addressed macro alone.

  task automatic cycle(input logic rd, input logic wr, input logic first, input int address,
                       input logic [3:0] data);
    #(LAUNCH_NS);
    RD = 4'(rd) << (address / MACRO_WORDS);
    WR = 4'(wr) << (address / MACRO_WORDS);
    FIRST = first;
    ROW = 4'((address % MACRO_WORDS) >> 2);
    WSEL = 4'b0001 << (address % 4);
    DIN = data;
    @(posedge CLK);
  endtask

  function automatic logic [3:0] stored_word(input int address);
    logic [3:0] word;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      word[bit_index] = peek(address, bit_index);
    return word;
  endfunction

  function automatic logic [3:0] word_out(input int address);
    return DOUT[4 * (address / MACRO_WORDS) +: 4];
  endfunction

  task automatic write_word(input int address, input logic [3:0] data);
    int cycles;

    cycle(1'b1, 1'b1, 1'b1, address, data);
    cycles = FAILED;
    for (int write_cycle = 2; write_cycle <= FAILED; write_cycle++) begin
      cycle(1'b1, write_cycle < FAILED, 1'b0, address, data);
      if (DONE[address / MACRO_WORDS] === 1'b1) begin
        cycles = write_cycle - 1;
        break;
      end
    end

    writes++;
    histogram[cycles]++;
    if (cycles > most_cycles) most_cycles = cycles;
    if ((cycles < FAILED) != (stored_word(address) === data)) data_errors++;
  endtask

  task automatic read_word(input int address);
    cycle(1'b1, 1'b0, 1'b0, address, 4'd0);
    reads++;
    if (word_out(address) !== stored_word(address)) read_errors++;
  endtask

  // ----------------------------------------------------------------------------
  // Workloads
  // ----------------------------------------------------------------------------

  task automatic random_writes(input int count);
    for (int number = 0; number < count; number++) begin
      int address;
      address = next_random(WORDS);
      write_word(address, 4'(next_random(16)));
      read_word(address);
    end
  endtask

  // March C-: up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)
  task automatic march_element(input bit up, input logic [3:0] expect_data, input logic [3:0] write_data,
                               input bit do_read, input bit do_write);
    for (int step = 0; step < WORDS; step++) begin
      int address;
      address = up ? step : WORDS - 1 - step;
      if (do_read) begin
        read_word(address);
        if (word_out(address) !== expect_data) read_errors++;
      end
      if (do_write) write_word(address, write_data);
    end
  endtask

  task automatic march_c_minus();
    march_element(1'b1, 4'h0, 4'h0, 1'b0, 1'b1);
    march_element(1'b1, 4'h0, 4'hF, 1'b1, 1'b1);
    march_element(1'b1, 4'hF, 4'h0, 1'b1, 1'b1);
    march_element(1'b0, 4'h0, 4'hF, 1'b1, 1'b1);
    march_element(1'b0, 4'hF, 4'h0, 1'b1, 1'b1);
    march_element(1'b1, 4'h0, 4'h0, 1'b1, 1'b0);
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  initial begin
    string workload;
    int    count;
    int    stimulus;

    if (!$value$plusargs("workload=%s", workload)) workload = "random";
    if (!$value$plusargs("writes=%d", count)) count = 10000;
    if (!$value$plusargs("stimulus=%d", stimulus)) stimulus = 1;
    if ($value$plusargs("vdd=%f", vdd)) vwwl_low = vdd - 0.15;
    stimulus_state = longint'(stimulus);
    for (int cycles = 1; cycles <= FAILED; cycles++) histogram[cycles] = 0;

    @(posedge CLK);
    dut.bank[0].corner.macro.fill(1'b0);
    dut.bank[1].corner.macro.fill(1'b0);
    dut.bank[2].corner.macro.fill(1'b0);
    dut.bank[3].corner.macro.fill(1'b0);
    if (workload == "random") random_writes(count);
    else if (workload == "march") march_c_minus();
    else $fatal(1, "bank_model_tb: no workload '%s'", workload);

    $display("corner = %s", dut.bank[0].corner.macro.corner_name);
    for (int number = 0; number < BANKS; number++)
      $display("model_seed_%0d = %0d", number, seed_of(number));
    $display("writes = %0d", writes);
    $display("reads = %0d", reads);
    for (int cycles = 1; cycles <= FAILED; cycles++)
      $display("write_cycles_%0d = %0d", cycles, histogram[cycles]);
    $display("max_write_cycles = %0d", most_cycles);
    $display("data_errors = %0d", data_errors);
    $display("read_errors = %0d", read_errors);
    $finish;
  end

endmodule
