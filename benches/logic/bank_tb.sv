// ------------------------------------------------------------------------------
// bank_tb.sv  self-checking bench of sram_ctrl around the bank model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module bank_tb;

  localparam real PERIOD_NS       = 20.0;
  localparam real SAMPLE_NS       = 1.0;
  localparam real DRIVE_NS        = 2.0;
  localparam int  BANKS           = 4;
  localparam int  MACRO_WORDS     = 64;
  localparam int  WORDS           = BANKS * MACRO_WORDS;
  localparam int  CELLS           = 16 * WORDS;
  localparam int  FAILED          = 5;
  localparam int  NEVER           = 0;
  localparam int  RANDOM_REQUESTS = 4000;
  localparam int  CYCLE_LIMIT     = 400000;

  // ----------------------------------------------------------------------------
  // Controller and bank model
  // ----------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       req = 1'b0;
  logic       we = 1'b0;
  logic [7:0] addr = 8'd0;
  logic [3:0] wdata = 4'd0;
  logic       ready;
  logic [3:0] rdata;
  logic       rvalid;
  logic       wfail;
  logic [2:0] wcycles;

  logic [3:0]  row, wsel, din, rd, wr;
  logic        first;
  logic [3:0]  row_pin, wsel_pin, din_pin, rd_pin, wr_pin;
  logic        first_pin;
  logic [15:0] dout;
  logic [3:0]  done;

  real vdd = 0.90;
  real vwwl_low = 0.75;
  real vss = 0.0;
  real edge_delay_ns = 0.3;

  always #(PERIOD_NS / 2) clk = !clk;

  sram_ctrl #(.BANKS(BANKS)) controller (
      .clk, .rst_n, .req, .we, .addr, .wdata, .ready, .rdata, .rvalid, .wfail, .wcycles,
      .row, .wsel, .din, .rd, .wr, .first, .dout, .done
  );

  // The controller's edges reach the macro pins edge_delay_ns after CLK rise
  always @(row or wsel or din or rd or wr or first)
    {row_pin, wsel_pin, din_pin, rd_pin, wr_pin, first_pin} <= #(edge_delay_ns)
        {row, wsel, din, rd, wr, first};

  sram1k_model #(.CORNER("tt"), .SEED(1)) bank_model (
      .CLK(clk), .RD(rd_pin), .WR(wr_pin), .FIRST(first_pin), .ROW(row_pin), .WSEL(wsel_pin),
      .DIN(din_pin), .DOUT(dout), .DONE(done), .VDD(vdd), .VWWL_LOW(vwwl_low), .VSS(vss)
  );

  // At tt no block sample missed the first pulse, so the tt bank draws no
  // misses. This idle bank of the same seed at ss_cold is only read for its
  // miss maps.
  sram1k_model #(.CORNER("ss_cold"), .SEED(1)) slow_bank (
      .CLK(1'b0), .RD(4'd0), .WR(4'd0), .FIRST(1'b0), .ROW(4'd0), .WSEL(4'd0), .DIN(4'd0),
      .DOUT(), .DONE(), .VDD(vdd), .VWWL_LOW(vwwl_low), .VSS(vss)
  );

  // ----------------------------------------------------------------------------
  // Macro access
  // ----------------------------------------------------------------------------
  // Word address is bank[7:6], row[5:2], word[1:0]. A generate index must be
  // constant, so each access picks its macro by a case.

  function automatic int bank_of(input int address);
    return address / MACRO_WORDS;
  endfunction

  function automatic int row_of(input int address);
    return (address % MACRO_WORDS) >> 2;
  endfunction

  function automatic int column_of(input int address, input int bit_index);
    return 4 * bit_index + address % 4;
  endfunction

  function automatic logic peek(input int address, input int bit_index);
    case (bank_of(address))
      0: return bank_model.bank[0].corner.macro.peek(row_of(address), column_of(address, bit_index));
      1: return bank_model.bank[1].corner.macro.peek(row_of(address), column_of(address, bit_index));
      2: return bank_model.bank[2].corner.macro.peek(row_of(address), column_of(address, bit_index));
      default: return bank_model.bank[3].corner.macro.peek(row_of(address), column_of(address, bit_index));
    endcase
  endfunction

  task automatic poke(input int address, input int bit_index, input logic value);
    case (bank_of(address))
      0: bank_model.bank[0].corner.macro.poke(row_of(address), column_of(address, bit_index), value);
      1: bank_model.bank[1].corner.macro.poke(row_of(address), column_of(address, bit_index), value);
      2: bank_model.bank[2].corner.macro.poke(row_of(address), column_of(address, bit_index), value);
      default: bank_model.bank[3].corner.macro.poke(row_of(address), column_of(address, bit_index), value);
    endcase
  endtask

  task automatic weaken_cell(input int address, input int bit_index, input int pulses);
    case (bank_of(address))
      0: bank_model.bank[0].corner.macro.weaken(row_of(address), column_of(address, bit_index), pulses);
      1: bank_model.bank[1].corner.macro.weaken(row_of(address), column_of(address, bit_index), pulses);
      2: bank_model.bank[2].corner.macro.weaken(row_of(address), column_of(address, bit_index), pulses);
      default: bank_model.bank[3].corner.macro.weaken(row_of(address), column_of(address, bit_index), pulses);
    endcase
  endtask

  function automatic bit writes_first(input int address, input int bit_index, input bit to_one);
    case (bank_of(address))
      0: return bank_model.bank[0].corner.macro.writes_first(row_of(address), column_of(address, bit_index), to_one);
      1: return bank_model.bank[1].corner.macro.writes_first(row_of(address), column_of(address, bit_index), to_one);
      2: return bank_model.bank[2].corner.macro.writes_first(row_of(address), column_of(address, bit_index), to_one);
      default: return bank_model.bank[3].corner.macro.writes_first(row_of(address), column_of(address, bit_index), to_one);
    endcase
  endfunction

  // cell index is row * 16 + column, as in the macro model
  function automatic real first_write_ns(input int number, input int index, input bit to_one);
    case (number)
      0: return bank_model.bank[0].corner.macro.first_write_ns(index / 16, index % 16, to_one);
      1: return bank_model.bank[1].corner.macro.first_write_ns(index / 16, index % 16, to_one);
      2: return bank_model.bank[2].corner.macro.first_write_ns(index / 16, index % 16, to_one);
      default: return bank_model.bank[3].corner.macro.first_write_ns(index / 16, index % 16, to_one);
    endcase
  endfunction

  function automatic bit slow_miss(input int number, input int direction, input int index);
    case (number)
      0: return slow_bank.bank[0].corner.macro.first_miss[direction][index];
      1: return slow_bank.bank[1].corner.macro.first_miss[direction][index];
      2: return slow_bank.bank[2].corner.macro.first_miss[direction][index];
      default: return slow_bank.bank[3].corner.macro.first_miss[direction][index];
    endcase
  endfunction

  function automatic int seed_of(input int number);
    case (number)
      0: return bank_model.bank[0].corner.macro.seed;
      1: return bank_model.bank[1].corner.macro.seed;
      2: return bank_model.bank[2].corner.macro.seed;
      default: return bank_model.bank[3].corner.macro.seed;
    endcase
  endfunction

  // misuse warnings of the eight macros
  function automatic int model_warnings();
    return bank_model.bank[0].corner.macro.warnings + bank_model.bank[1].corner.macro.warnings
         + bank_model.bank[2].corner.macro.warnings + bank_model.bank[3].corner.macro.warnings
         + slow_bank.bank[0].corner.macro.warnings + slow_bank.bank[1].corner.macro.warnings
         + slow_bank.bank[2].corner.macro.warnings + slow_bank.bank[3].corner.macro.warnings;
  endfunction

  // ----------------------------------------------------------------------------
  // Scoreboard state
  // ----------------------------------------------------------------------------

  logic [3:0] reference [WORDS];
  bit         weak_cell [CELLS];
  int         weak_pulses [CELLS];

  int checks = 0;
  int failures = 0;
  int reads = 0;
  int writes [1:FAILED];
  int bank_reads [BANKS];
  int bank_writes [BANKS][1:FAILED];
  int bank_changes = 0;
  int idle_checks = 0;
  int miss_cells [BANKS];
  int edge_count = 0;

  longint unsigned stimulus_state = 64'd7919;

  function automatic int next_random(input int limit);
    stimulus_state = stimulus_state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return int'((stimulus_state >> 33) % 64'(limit));
  endfunction

  function automatic int cell_index(input int address, input int bit_index);
    return bank_of(address) * 256 + row_of(address) * 16 + column_of(address, bit_index);
  endfunction

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 20) $display("FAIL at %.1f ns: %s", $realtime, what);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Expected write
  // ----------------------------------------------------------------------------
  // A cell that already holds its new bit needs no pulse. A weak cell writes
  // on its given pulse or never. Every other cell writes on the first pulse
  // if its macro says so, and otherwise on the second, at VDD.

  function automatic int expected_pulses(input int address, input logic [3:0] data);
    int most, need, index;
    most = 1;
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      if (reference[address][bit_index] !== data[bit_index]) begin
        index = cell_index(address, bit_index);
        if (weak_cell[index])
          need = (weak_pulses[index] == NEVER) ? FAILED : weak_pulses[index];
        else
          need = writes_first(address, bit_index, data[bit_index]) ? 1 : 2;
        if (need > most) most = need;
      end
    end
    return most;
  endfunction

  // the word as it stands after the write, with never-writing cells unchanged
  function automatic logic [3:0] written_word(input int address, input logic [3:0] data);
    logic [3:0] word;
    int index;
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      index = cell_index(address, bit_index);
      word[bit_index] = (weak_cell[index] && weak_pulses[index] == NEVER) ? reference[address][bit_index]
                                                                       : data[bit_index];
    end
    return word;
  endfunction

  task automatic weaken(input int address, input int bit_index, input int pulses);
    weak_cell[cell_index(address, bit_index)] = 1'b1;
    weak_pulses[cell_index(address, bit_index)] = pulses;
    weaken_cell(address, bit_index, pulses);
  endtask

  // The written row in every macro against the reference, so that a write
  // that reached another macro is seen
  task automatic check_row(input int address);
    int word;
    for (int number = 0; number < BANKS; number++)
      for (int offset = 0; offset < 4; offset++) begin
        word = number * MACRO_WORDS + (address % MACRO_WORDS & ~3) + offset;
        for (int bit_index = 0; bit_index < 4; bit_index++)
          check(peek(word, bit_index) === reference[word][bit_index],
                $sformatf("cell of word %0d bit %0d holds %b, expected %b", word, bit_index,
                          peek(word, bit_index), reference[word][bit_index]));
      end
  endtask

  // ----------------------------------------------------------------------------
  // Distinct cells of the four macros
  // ----------------------------------------------------------------------------
  // Every pair of macros must differ in its first-pulse write times at tt and
  // in its first-pulse miss map at ss_cold, where each macro must miss somewhere.

  task automatic check_distinct_cells();
    bit same_times, same_misses;
    for (int number = 0; number < BANKS; number++) begin
      miss_cells[number] = 0;
      for (int index = 0; index < 256; index++)
        if (slow_miss(number, 0, index) || slow_miss(number, 1, index)) miss_cells[number]++;
      check(miss_cells[number] > 0, $sformatf("macro %0d misses no first pulse at ss_cold", number));
    end
    for (int one = 0; one < BANKS; one++)
      for (int other = one + 1; other < BANKS; other++) begin
        same_times = 1'b1;
        same_misses = 1'b1;
        for (int index = 0; index < 256; index++)
          for (int direction = 0; direction < 2; direction++) begin
            if (first_write_ns(one, index, direction) != first_write_ns(other, index, direction))
              same_times = 1'b0;
            if (slow_miss(one, direction, index) != slow_miss(other, direction, index))
              same_misses = 1'b0;
          end
        check(!same_times, $sformatf("macros %0d and %0d drew the same write times", one, other));
        check(!same_misses, $sformatf("macros %0d and %0d drew the same miss map", one, other));
      end
  endtask

  // ----------------------------------------------------------------------------
  // Requests
  // ----------------------------------------------------------------------------

  typedef struct packed {
    logic       write;
    logic [7:0] address;
    logic [3:0] data;
    logic [1:0] gap;
  } request_t;

  localparam int REQUESTS = RANDOM_REQUESTS + 128;

  request_t requests [REQUESTS];
  int       request_count = 0;
  int       request_next = 0;

  task automatic push(input request_t made);
    requests[request_count] = made;
    request_count++;
  endtask

  // ----------------------------------------------------------------------------
  // Cycle engine
  // ----------------------------------------------------------------------------
  // Edge k of the clock comes at 10 + 20k ns. The bench samples the
  // controller SAMPLE_NS before an edge, as a system clocked by it would,
  // and drives its next request DRIVE_NS after it. At the sample point the
  // macro pins hold what the macros took in the cycle now ending.

  typedef enum logic [1:0] {IDLE, READ, WRITE} kind_t;

  kind_t      flight_kind = IDLE;
  int         flight_edge;
  int         flight_address;
  int         flight_pulses;
  logic [3:0] flight_expected;

  // RD and WR of every macro but the one in flight must be low, and RD of
  // the one in flight high
  task automatic check_idle_macros();
    int active;
    active = flight_kind == IDLE ? -1 : bank_of(flight_address);
    idle_checks++;
    for (int number = 0; number < BANKS; number++)
      if (number == active)
        check(rd_pin[number] === 1'b1,
              $sformatf("RD of macro %0d is %b in its own operation", number, rd_pin[number]));
      else
        check(rd_pin[number] === 1'b0 && wr_pin[number] === 1'b0,
              $sformatf("macro %0d is idle but sees RD %b, WR %b", number, rd_pin[number], wr_pin[number]));
  endtask

  task automatic run();
    request_t   pending;
    bit         have_pending;
    int         idle;
    bit         read_due, write_due, taken;
    int         due_address, due_pulses;
    logic [3:0] due_expected;

    have_pending = 1'b0;
    idle = 0;

    while ((request_next < request_count || have_pending || flight_kind != IDLE) && edge_count < CYCLE_LIMIT) begin

      // drive point, after the request's idle cycles
      if (!have_pending && request_next < request_count) begin
        pending = requests[request_next];
        request_next++;
        have_pending = 1'b1;
        idle = pending.gap;
      end
      if (have_pending && idle > 0) begin
        req = 1'b0;
        idle--;
      end else begin
        req = have_pending;
      end
      we    = req ? pending.write : 1'b0;
      addr  = req ? pending.address : 8'd0;
      wdata = req ? pending.data : 4'd0;

      // sample point, before the edge
      #(PERIOD_NS - DRIVE_NS - SAMPLE_NS);
      check_idle_macros();
      check((^ready) !== 1'bx, "ready is unknown before the edge");
      read_due  = flight_kind == READ;
      write_due = flight_kind == WRITE && ready === 1'b1;
      if (write_due)
        check(edge_count + 1 - flight_edge == (flight_pulses < FAILED ? flight_pulses : 4) + 1,
              $sformatf("write to %0d ends %0d cycles after it was taken, expected %0d",
                        flight_address, edge_count + 1 - flight_edge,
                        (flight_pulses < FAILED ? flight_pulses : 4) + 1));
      if (flight_kind == WRITE && !write_due)
        check(edge_count + 1 - flight_edge <= FAILED,
              $sformatf("write to %0d still in flight %0d cycles after it was taken",
                        flight_address, edge_count + 1 - flight_edge));
      due_address  = flight_address;
      due_pulses   = flight_pulses;
      due_expected = flight_expected;
      if (read_due || write_due) flight_kind = IDLE;

      taken = req && ready === 1'b1;
      if (taken) begin
        if ((read_due || write_due) && bank_of(pending.address) != bank_of(due_address))
          bank_changes++;
        flight_edge    = edge_count + 1;
        flight_address = pending.address;
        if (pending.write) begin
          flight_kind     = WRITE;
          flight_pulses   = expected_pulses(pending.address, pending.data);
          flight_expected = written_word(pending.address, pending.data);
        end else begin
          flight_kind     = READ;
          flight_expected = reference[pending.address];
        end
        have_pending = 1'b0;
      end

      // edge, then results
      #(SAMPLE_NS + DRIVE_NS);
      edge_count++;

      check(rvalid === read_due, $sformatf("rvalid is %b, expected %b", rvalid, read_due));
      if (read_due) begin
        reads++;
        bank_reads[bank_of(due_address)]++;
        check(rdata === due_expected,
              $sformatf("read of %0d gave %b, expected %b", due_address, rdata, due_expected));
      end
      if (write_due) begin
        if (wcycles >= 3'd1 && wcycles <= 3'(FAILED)) begin
          writes[wcycles]++;
          bank_writes[bank_of(due_address)][wcycles]++;
        end
        check(wfail === (due_pulses == FAILED),
              $sformatf("write to %0d: wfail %b, expected %b", due_address, wfail, due_pulses == FAILED));
        check(wcycles === 3'(due_pulses),
              $sformatf("write to %0d: wcycles %0d, expected %0d", due_address, wcycles, due_pulses));
        check_row(due_address);
      end

      // A write taken at this edge changes the reference only now, after
      // the row of the write that ended here has been checked.
      if (taken && pending.write)
        reference[pending.address] = flight_expected;
    end

    check(edge_count < CYCLE_LIMIT, "the bench reached its cycle limit");
  endtask

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------

  function automatic request_t request(input bit write, input int address, input logic [3:0] data,
                                       input int gap);
    request_t made;
    made.write   = write;
    made.address = 8'(address);
    made.data    = data;
    made.gap     = 2'(gap);
    return made;
  endfunction

  // Weak words of macro 0; macro n has them n * 64 words on, with the weak
  // bit moved n places, so every macro has each kind and every bit position
  localparam int WORD_TWO   = 9;
  localparam int WORD_THREE = 22;
  localparam int WORD_FOUR  = 39;
  localparam int WORD_NEVER = 60;

  function automatic int weak_word(input int number, input int kind);
    case (kind)
      0: return number * MACRO_WORDS + WORD_TWO;
      1: return number * MACRO_WORDS + WORD_THREE;
      2: return number * MACRO_WORDS + WORD_FOUR;
      default: return number * MACRO_WORDS + WORD_NEVER;
    endcase
  endfunction

  function automatic logic [3:0] weak_flip(input int number, input int kind);
    return 4'b0001 << ((number + kind) % 4);
  endfunction

  initial begin
    logic [3:0] pattern;
    int         address;

    foreach (writes[count]) writes[count] = 0;
    foreach (bank_writes[number, count]) bank_writes[number][count] = 0;
    foreach (bank_reads[number]) bank_reads[number] = 0;
    void'($value$plusargs("edge_delay_ns=%f", edge_delay_ns));

    // Array contents
    for (int word = 0; word < WORDS; word++) begin
      pattern = 4'(next_random(16));
      reference[word] = pattern;
      for (int bit_index = 0; bit_index < 4; bit_index++)
        poke(word, bit_index, pattern[bit_index]);
    end

    // Weak cells
    for (int number = 0; number < BANKS; number++) begin
      weaken(weak_word(number, 0), (number + 0) % 4, 2);
      weaken(weak_word(number, 1), (number + 1) % 4, 3);
      weaken(weak_word(number, 2), (number + 2) % 4, 4);
      weaken(weak_word(number, 3), (number + 3) % 4, NEVER);
    end

    // Directed: a read, a write and its read-back in every macro
    for (int number = 0; number < BANKS; number++) begin
      address = number * MACRO_WORDS + 5;
      push(request(0, address, 4'd0, 0));
      push(request(1, address, ~reference[address], 0));
      push(request(0, address, 4'd0, 0));
    end

    // Writes of two, three and four pulses and a failed one, each followed
    // at once by an operation on the next macro, then read back
    push(request(1, weak_word(0, 0), reference[weak_word(0, 0)] ^ weak_flip(0, 0), 1));
    push(request(0, weak_word(1, 0), 4'd0, 0));
    push(request(0, weak_word(0, 0), 4'd0, 0));
    push(request(1, weak_word(1, 1), reference[weak_word(1, 1)] ^ weak_flip(1, 1), 0));
    push(request(0, weak_word(2, 1), 4'd0, 0));
    push(request(0, weak_word(1, 1), 4'd0, 0));
    push(request(1, weak_word(2, 2), reference[weak_word(2, 2)] ^ weak_flip(2, 2), 0));
    push(request(1, weak_word(3, 2), 4'b1001, 0));
    push(request(0, weak_word(2, 2), 4'd0, 0));
    push(request(0, weak_word(3, 2), 4'd0, 0));
    push(request(1, weak_word(3, 3), reference[weak_word(3, 3)] ^ weak_flip(3, 3), 2));
    push(request(0, weak_word(0, 3), 4'd0, 0));
    push(request(0, weak_word(3, 3), 4'd0, 0));

    // The same word of every macro written with its own data, then read
    // back to back, so a word taken from the wrong macro is seen
    for (int number = 0; number < BANKS; number++)
      push(request(1, number * MACRO_WORDS + 20, 4'(3 * number + 4), 0));
    for (int number = 0; number < BANKS; number++)
      push(request(0, number * MACRO_WORDS + 20, 4'd0, 0));
    for (int number = BANKS - 1; number >= 0; number--)
      push(request(0, number * MACRO_WORDS + 20, 4'd0, 0));

    // A read straight after a write to another macro, and a write after a read
    push(request(1, 2 * MACRO_WORDS + 45, 4'b1111, 0));
    push(request(0, 1 * MACRO_WORDS + 45, 4'd0, 0));
    push(request(1, 3 * MACRO_WORDS + 45, 4'b0000, 0));
    push(request(0, 2 * MACRO_WORDS + 45, 4'd0, 0));
    push(request(0, 3 * MACRO_WORDS + 45, 4'd0, 0));
    push(request(0, 255, 4'd0, 0));

    // Random traffic over the four macros, a quarter of it on the weak words
    for (int count = 0; count < RANDOM_REQUESTS; count++) begin
      if (next_random(4) == 0) address = weak_word(next_random(BANKS), next_random(4));
      else address = next_random(WORDS);
      push(request(next_random(2), address, 4'(next_random(16)), next_random(4) == 0 ? next_random(4) : 0));
    end

    // Reset over three edges, released at a drive point
    #(PERIOD_NS / 2 + 2 * PERIOD_NS + DRIVE_NS);
    edge_count = 3;
    rst_n = 1'b1;

    // the macros have drawn their cells by now
    check_distinct_cells();

    run();

    // Coverage: every macro read, and written in every write-cycle count
    for (int number = 0; number < BANKS; number++) begin
      check(bank_reads[number] > 0, $sformatf("no read of macro %0d was checked", number));
      for (int count = 1; count <= FAILED; count++)
        check(bank_writes[number][count] > 0,
              $sformatf("no write of %0d write cycles to macro %0d was seen", count, number));
    end
    check(bank_changes > 0, "no back-to-back change of macro was seen");

    $display("edge_delay_ns = %.2f", edge_delay_ns);
    for (int number = 0; number < BANKS; number++)
      $display("seed_%0d = %0d", number, seed_of(number));
    for (int number = 0; number < BANKS; number++)
      $display("miss_cells_%0d = %0d", number, miss_cells[number]);
    $display("reads = %0d", reads);
    $display("writes_1 = %0d", writes[1]);
    $display("writes_2 = %0d", writes[2]);
    $display("writes_3 = %0d", writes[3]);
    $display("writes_4 = %0d", writes[4]);
    $display("writes_failed = %0d", writes[FAILED]);
    $display("bank_changes = %0d", bank_changes);
    $display("idle_checks = %0d", idle_checks);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("model_warnings = %0d", model_warnings());
    $finish;
  end

endmodule
