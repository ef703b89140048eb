// ------------------------------------------------------------------------------
// warning_tb.sv  misuse warnings of the macro and bank models
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module warning_tb;

  localparam real PERIOD_NS = 20.0;
  localparam real LAUNCH_NS = 0.3;

  // model instances, as indices of the tallies
  localparam int PINS      = 0;
  localparam int DIRECT    = 1;
  localparam int SLOW      = 2;
  localparam int OPEN      = 3;
  localparam int TRACKING  = 4;
  localparam int BANK      = 5;
  localparam int INSTANCES = 9;

  // warning kinds
  localparam int NONE               = -1;
  localparam int WINDOW             = 0;
  localparam int WRITE_WITHOUT_READ = 1;
  localparam int SUPPLY             = 2;
  localparam int SELECT             = 3;
  localparam int TOTAL              = 4;
  localparam int KINDS              = 5;

  // ----------------------------------------------------------------------------
  // Models
  // ----------------------------------------------------------------------------
  // pins and direct are the same macro at tt with and without the scalar
  // wrapper, and slow is the wrapper at ss_cold. open has its supplies left
  // unconnected. tracking has a VWWL_LOW that follows VDD. The bank's four
  // macros share ROW, WSEL, DIN and the supplies with the others but have RD
  // and WR of their own. open and tracking hold their inputs.

  logic       clk = 1'b0;
  logic       rd = 1'b0;
  logic       wr = 1'b0;
  logic       first = 1'b0;
  logic [3:0] row = 4'd0;
  logic [3:0] wsel = 4'd0;
  logic [3:0] din = 4'd0;
  logic [3:0] bank_rd = 4'd0;
  logic [3:0] bank_wr = 4'd0;

  logic [3:0]  pins_dout, direct_dout, slow_dout, open_dout, tracking_dout;
  logic        pins_done, direct_done, slow_done, open_done, tracking_done;
  logic [15:0] bank_dout;
  logic [3:0]  bank_done;

  real vdd = 0.90;
  real vwwl_low = 0.75;
  real vss = 0.0;
  real tracking_vwwl_low = 0.75;

  always #(PERIOD_NS / 2) clk = !clk;

  // VWWL_LOW of tracking follows VDD one step later in the same time step,
  // so a supply check that did not wait for the supplies to settle would
  // report a state that never lasts.
  always @(vdd) #0 tracking_vwwl_low = vdd - 0.15;

  sram256_pins #(.CORNER("tt"), .SEED(3)) pins (
      .CLK(clk), .RD(rd), .WR(wr), .FIRST(first),
      .ROW0(row[0]), .ROW1(row[1]), .ROW2(row[2]), .ROW3(row[3]),
      .WSEL0(wsel[0]), .WSEL1(wsel[1]), .WSEL2(wsel[2]), .WSEL3(wsel[3]),
      .DIN0(din[0]), .DIN1(din[1]), .DIN2(din[2]), .DIN3(din[3]),
      .DOUT0(pins_dout[0]), .DOUT1(pins_dout[1]), .DOUT2(pins_dout[2]), .DOUT3(pins_dout[3]),
      .DONE(pins_done), .VDD(vdd), .VWWL_LOW(vwwl_low), .VSS(vss)
  );

  sram256_model #(.CORNER("tt"), .SEED(3)) direct (
      .CLK(clk), .RD(rd), .WR(wr), .FIRST(first), .ROW(row), .WSEL(wsel), .DIN(din),
      .DOUT(direct_dout), .DONE(direct_done), .VDD(vdd), .VWWL_LOW(vwwl_low), .VSS(vss)
  );

  sram256_pins #(.CORNER("ss_cold"), .SEED(3)) slow (
      .CLK(clk), .RD(rd), .WR(wr), .FIRST(first),
      .ROW0(row[0]), .ROW1(row[1]), .ROW2(row[2]), .ROW3(row[3]),
      .WSEL0(wsel[0]), .WSEL1(wsel[1]), .WSEL2(wsel[2]), .WSEL3(wsel[3]),
      .DIN0(din[0]), .DIN1(din[1]), .DIN2(din[2]), .DIN3(din[3]),
      .DOUT0(slow_dout[0]), .DOUT1(slow_dout[1]), .DOUT2(slow_dout[2]), .DOUT3(slow_dout[3]),
      .DONE(slow_done), .VDD(vdd), .VWWL_LOW(vwwl_low), .VSS(vss)
  );

  sram256_model #(.CORNER("tt"), .SEED(3)) open (
      .CLK(clk), .RD(1'b0), .WR(1'b0), .FIRST(1'b0), .ROW(4'd0), .WSEL(4'd0), .DIN(4'd0),
      .DOUT(open_dout), .DONE(open_done), .VDD(), .VWWL_LOW(), .VSS()
  );

  sram256_model #(.CORNER("tt"), .SEED(3)) tracking (
      .CLK(clk), .RD(1'b0), .WR(1'b0), .FIRST(1'b0), .ROW(4'd0), .WSEL(4'd0), .DIN(4'd0),
      .DOUT(tracking_dout), .DONE(tracking_done), .VDD(vdd), .VWWL_LOW(tracking_vwwl_low), .VSS(vss)
  );

  sram1k_model #(.CORNER("tt"), .SEED(3)) bank (
      .CLK(clk), .RD(bank_rd), .WR(bank_wr), .FIRST(first), .ROW(row), .WSEL(wsel), .DIN(din),
      .DOUT(bank_dout), .DONE(bank_done), .VDD(vdd), .VWWL_LOW(vwwl_low), .VSS(vss)
  );

  // ----------------------------------------------------------------------------
  // Tallies
  // ----------------------------------------------------------------------------

  int counts [INSTANCES][KINDS];
  int baseline [INSTANCES][KINDS];
  int expected [INSTANCES];

  int checks = 0;
  int failures = 0;
  int cases = 0;

  `define WARNING_TB_COUNTS(INDEX, SCOPE) \
    counts[INDEX][WINDOW]             = SCOPE.window_warnings; \
    counts[INDEX][WRITE_WITHOUT_READ] = SCOPE.write_without_read_warnings; \
    counts[INDEX][SUPPLY]             = SCOPE.supply_warnings; \
    counts[INDEX][SELECT]             = SCOPE.select_warnings; \
    counts[INDEX][TOTAL]              = SCOPE.warnings;

  task automatic read_counts();
    `WARNING_TB_COUNTS(PINS,     pins.corner.model)
    `WARNING_TB_COUNTS(DIRECT,   direct)
    `WARNING_TB_COUNTS(SLOW,     slow.corner.model)
    `WARNING_TB_COUNTS(OPEN,     open)
    `WARNING_TB_COUNTS(TRACKING, tracking)
    `WARNING_TB_COUNTS(BANK + 0, bank.bank[0].corner.macro)
    `WARNING_TB_COUNTS(BANK + 1, bank.bank[1].corner.macro)
    `WARNING_TB_COUNTS(BANK + 2, bank.bank[2].corner.macro)
    `WARNING_TB_COUNTS(BANK + 3, bank.bank[3].corner.macro)
  endtask

  `undef WARNING_TB_COUNTS

  function automatic string instance_name(input int which);
    case (which)
      PINS:     return "pins";
      DIRECT:   return "direct";
      SLOW:     return "slow";
      OPEN:     return "open";
      TRACKING: return "tracking";
      default:  return $sformatf("bank[%0d]", which - BANK);
    endcase
  endfunction

  function automatic string kind_name(input int kind);
    case (kind)
      WINDOW:             return "window_warnings";
      WRITE_WITHOUT_READ: return "write_without_read_warnings";
      SUPPLY:             return "supply_warnings";
      SELECT:             return "select_warnings";
      default:            return "warnings";
    endcase
  endfunction

  bit    case_good;
  string case_notes;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      case_good = 1'b0;
      $display("FAIL at %.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic begin_case();
    read_counts();
    for (int which = 0; which < INSTANCES; which++) begin
      for (int kind = 0; kind < KINDS; kind++) baseline[which][kind] = counts[which][kind];
      expected[which] = NONE;
    end
    case_good = 1'b1;
    case_notes = "";
  endtask

  task automatic expect_warning(input int which, input int kind);
    expected[which] = kind;
  endtask

  // the instances fed by the shared ROW, WSEL and DIN
  task automatic expect_shared_inputs(input int kind, input bit with_slow);
    expect_warning(PINS, kind);
    expect_warning(DIRECT, kind);
    if (with_slow) expect_warning(SLOW, kind);
    for (int number = 0; number < 4; number++) expect_warning(BANK + number, kind);
  endtask

  // Each instance's expected kind rises by exactly one, with the total, and
  // every other counter stays where it was.
  task automatic end_case(input string name);
    int rise;
    read_counts();
    for (int which = 0; which < INSTANCES; which++)
      for (int kind = 0; kind < KINDS; kind++) begin
        rise = counts[which][kind] - baseline[which][kind];
        check(rise == ((kind == expected[which] || (kind == TOTAL && expected[which] != NONE)) ? 1 : 0),
              $sformatf("case %s: %s.%s rose by %0d", name, instance_name(which), kind_name(kind), rise));
        if (rise != 0 && kind != TOTAL)
          case_notes = {case_notes, $sformatf(" %s.%s +%0d", instance_name(which), kind_name(kind), rise)};
      end
    cases++;
    if (case_notes == "") case_notes = " no warning";
    $display("case %s: %s,%s", name, case_good ? "passed" : "FAILED", case_notes);
    $display("warning_case_%s = %0d", name, case_good);
  endtask

  // ----------------------------------------------------------------------------
  // Cycles
  // ----------------------------------------------------------------------------

  task automatic after_rise(input real delay_ns);
    @(posedge clk);
    #(delay_ns);
  endtask

  task automatic launch(input logic rd_value, input logic wr_value, input logic first_value,
                        input logic [3:0] row_value, input logic [3:0] wsel_value,
                        input logic [3:0] din_value);
    after_rise(LAUNCH_NS);
    rd = rd_value;
    wr = wr_value;
    first = first_value;
    row = row_value;
    wsel = wsel_value;
    din = din_value;
    bank_rd = 4'd0;
    bank_wr = 4'd0;
  endtask

  // an operation on one macro of the bank alone
  task automatic launch_bank(input int number, input logic rd_value, input logic wr_value,
                             input logic first_value, input logic [3:0] row_value,
                             input logic [3:0] wsel_value, input logic [3:0] din_value);
    launch(1'b0, 1'b0, first_value, row_value, wsel_value, din_value);
    bank_rd[number] = rd_value;
    bank_wr[number] = wr_value;
  endtask

  task automatic idle(input int cycles);
    launch(1'b0, 1'b0, 1'b0, 4'd0, 4'd0, 4'd0);
    repeat (cycles) @(posedge clk);
  endtask

  function automatic logic pattern_bit(input int row_index, input int column);
    return 1'((row_index * 7 + column * 3 + (row_index * column) / 5) % 2);
  endfunction

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  // time zero: only the unconnected supplies are reported
  task automatic case_unconnected_supplies();
    for (int which = 0; which < INSTANCES; which++) begin
      for (int kind = 0; kind < KINDS; kind++) baseline[which][kind] = 0;
      expected[which] = NONE;
    end
    case_good = 1'b1;
    case_notes = "";
    expect_warning(OPEN, SUPPLY);
    end_case("unconnected_supplies");
  endtask

  task automatic poke_word(input int row_index, input int word, input logic [3:0] value);
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      pins.corner.model.poke(row_index, 4 * bit_index + word, value[bit_index]);
      direct.poke(row_index, 4 * bit_index + word, value[bit_index]);
      slow.corner.model.poke(row_index, 4 * bit_index + word, value[bit_index]);
    end
  endtask

  // DOUT is checked after CLK fall, where the latches hold it
  task automatic read_word(input int row_index, input int word, input logic [3:0] expected_word);
    launch(1'b1, 1'b0, 1'b0, 4'(row_index), 4'b0001 << word, 4'd0);
    @(negedge clk);
    #(1.0);
    check(pins_dout === expected_word && direct_dout === expected_word && slow_dout === expected_word,
          $sformatf("read of row %0d word %0d gave %b through the wrapper, %b from the model and %b at ss_cold, expected %b",
                    row_index, word, pins_dout, direct_dout, slow_dout, expected_word));
  endtask

  // one first write cycle, then the row through the wrapper against the model
  task automatic write_word(input int row_index, input int word, input logic [3:0] data);
    logic written;
    launch(1'b1, 1'b1, 1'b1, 4'(row_index), 4'b0001 << word, data);
    idle(1);
    for (int column = 0; column < 16; column++)
      check(pins.corner.model.peek(row_index, column) === direct.peek(row_index, column),
            $sformatf("cell %0d, %0d holds %b through the wrapper and %b in the model", row_index, column,
                      pins.corner.model.peek(row_index, column), direct.peek(row_index, column)));
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      written = pins.corner.model.peek(row_index, 4 * bit_index + word);
      check(written === data[bit_index] || !direct.writes_first(row_index, 4 * bit_index + word, data[bit_index]),
            $sformatf("bit %0d of row %0d word %0d holds %b after writing %b", bit_index, row_index, word,
                      written, data[bit_index]));
    end
  endtask

  // Reads and writes in the window, the wrapper against the model, and a
  // write to one macro of the bank. The four words of row 5 give each DOUT
  // bit its own sequence of values, and so do the two data words written,
  // so a swapped pin is seen.
  task automatic case_legal_cycles();
    logic [3:0] words [4];
    bit         to_one;
    logic       written;
    begin_case();

    for (int row_index = 0; row_index < 16; row_index++)
      for (int column = 0; column < 16; column++) begin
        pins.corner.model.poke(row_index, column, pattern_bit(row_index, column));
        direct.poke(row_index, column, pattern_bit(row_index, column));
        slow.corner.model.poke(row_index, column, pattern_bit(row_index, column));
        bank.bank[3].corner.macro.poke(row_index, column, pattern_bit(row_index, column));
        for (int direction = 0; direction < 2; direction++) begin
          to_one = direction == 1;
          check(pins.corner.model.first_write_ns(row_index, column, to_one)
                == direct.first_write_ns(row_index, column, to_one),
                $sformatf("first-pulse write time of cell %0d, %0d differs between the wrapper and the model",
                          row_index, column));
        end
      end
    check(pins.corner.model.corner_name == "tt", "the wrapper at tt is not at tt");
    check(slow.corner.model.corner_name == "ss_cold", "the wrapper at ss_cold is not at ss_cold");

    words[0] = 4'b0011;
    words[1] = 4'b0101;
    words[2] = 4'b1001;
    words[3] = 4'b0110;
    for (int word = 0; word < 4; word++) poke_word(5, word, words[word]);
    for (int word = 0; word < 4; word++) read_word(5, word, words[word]);

    write_word(10, 1, 4'b0011);
    write_word(10, 1, 4'b0101);
    write_word(12, 2, 4'b1010);

    launch_bank(3, 1'b1, 1'b1, 1'b1, 4'd7, 4'b0100, 4'b1100);
    idle(1);
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      written = bank.bank[3].corner.macro.peek(7, 4 * bit_index + 2);
      check(written === 1'(4'b1100 >> bit_index)
            || !bank.bank[3].corner.macro.writes_first(7, 4 * bit_index + 2, 1'(4'b1100 >> bit_index)),
            $sformatf("bit %0d of row 7 word 2 of bank macro 3 holds %b after writing 1100", bit_index, written));
    end

    idle(2);
    end_case("legal_cycles");
  endtask

  // ROW 3 ns after CLK, late at every corner
  task automatic case_window_late();
    begin_case();
    after_rise(3.0);
    row = 4'd6;
    idle(2);
    expect_shared_inputs(WINDOW, 1'b1);
    end_case("window_late");
  endtask

  // DIN 0.05 ns after CLK, early at every corner
  task automatic case_window_early();
    begin_case();
    after_rise(0.05);
    din = 4'b1001;
    idle(2);
    expect_shared_inputs(WINDOW, 1'b1);
    end_case("window_early");
  endtask

  // WSEL 2 ns after CLK, late at tt and in the window at ss_cold
  task automatic case_window_slow_corner();
    begin_case();
    after_rise(2.0);
    wsel = 4'b1000;
    idle(2);
    expect_shared_inputs(WINDOW, 1'b0);
    end_case("window_slow_corner");
  endtask

  task automatic case_write_without_read();
    begin_case();
    launch(1'b0, 1'b1, 1'b1, 4'd3, 4'b0001, 4'b1111);
    idle(2);
    expect_warning(PINS, WRITE_WITHOUT_READ);
    expect_warning(DIRECT, WRITE_WITHOUT_READ);
    expect_warning(SLOW, WRITE_WITHOUT_READ);
    end_case("write_without_read");
  endtask

  task automatic case_select_not_one_hot();
    begin_case();
    launch(1'b1, 1'b0, 1'b0, 4'd3, 4'b0011, 4'd0);
    idle(2);
    expect_warning(PINS, SELECT);
    expect_warning(DIRECT, SELECT);
    expect_warning(SLOW, SELECT);
    end_case("select_not_one_hot");
  endtask

  // Only the macro given WR without RD warns, and the other three, which
  // see the same ROW, WSEL and DIN, stay silent.
  task automatic case_bank_write_without_read();
    begin_case();
    launch_bank(2, 1'b0, 1'b1, 1'b1, 4'd9, 4'b0010, 4'b0110);
    idle(2);
    expect_warning(BANK + 2, WRITE_WITHOUT_READ);
    end_case("bank_write_without_read");
  endtask

  task automatic case_bank_select_not_one_hot();
    begin_case();
    launch_bank(1, 1'b1, 1'b0, 1'b0, 4'd4, 4'b1010, 4'd0);
    idle(2);
    expect_warning(BANK + 1, SELECT);
    end_case("bank_select_not_one_hot");
  endtask

  // VDD and VWWL_LOW set one after the other and then drifted: one warning
  task automatic case_supply_vdd();
    begin_case();
    after_rise(LAUNCH_NS);
    vdd = 0.80;
    vwwl_low = 0.65;
    #(5.0);
    vdd = 0.79;
    vwwl_low = 0.64;
    after_rise(LAUNCH_NS);
    vdd = 0.90;
    vwwl_low = 0.75;
    idle(2);
    expect_shared_inputs(SUPPLY, 1'b1);
    expect_warning(TRACKING, SUPPLY);
    end_case("supply_vdd");
  endtask

  task automatic case_supply_vwwl_low();
    begin_case();
    after_rise(LAUNCH_NS);
    vwwl_low = 0.80;
    after_rise(LAUNCH_NS);
    vwwl_low = 0.75;
    idle(2);
    expect_shared_inputs(SUPPLY, 1'b1);
    end_case("supply_vwwl_low");
  endtask

  task automatic case_supply_vss();
    begin_case();
    after_rise(LAUNCH_NS);
    vss = 0.05;
    after_rise(LAUNCH_NS);
    vss = 0.0;
    idle(2);
    expect_shared_inputs(SUPPLY, 1'b1);
    expect_warning(TRACKING, SUPPLY);
    end_case("supply_vss");
  endtask

  task automatic case_supply_not_a_number();
    begin_case();
    after_rise(LAUNCH_NS);
    vdd = $bitstoreal(64'h7FF8_0000_0000_0000);
    after_rise(LAUNCH_NS);
    vdd = 0.90;
    idle(2);
    expect_shared_inputs(SUPPLY, 1'b1);
    expect_warning(TRACKING, SUPPLY);
    end_case("supply_not_a_number");
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  initial begin
    #(1.0);
    case_unconnected_supplies();
    case_legal_cycles();
    case_window_late();
    case_window_early();
    case_window_slow_corner();
    case_write_without_read();
    case_select_not_one_hot();
    case_bank_write_without_read();
    case_bank_select_not_one_hot();
    case_supply_vdd();
    case_supply_vwwl_low();
    case_supply_vss();
    case_supply_not_a_number();

    $display("warning_cases = %0d", cases);
    $display("warning_checks = %0d", checks);
    $display("warning_failures = %0d", failures);
    $finish;
  end

endmodule
