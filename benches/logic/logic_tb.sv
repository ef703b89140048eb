// ------------------------------------------------------------------------------
// logic_tb.sv  self-checking bench of sram_ctrl around the macro model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD_NS       = 20.0;
  localparam real SAMPLE_NS       = 1.0;
  localparam real DRIVE_NS        = 2.0;
  localparam int  WORDS           = 64;
  localparam int  CELLS           = 256;
  localparam int  FAILED          = 5;
  localparam int  NEVER           = 0;
  localparam int  RANDOM_REQUESTS = 2000;
  localparam int  CYCLE_LIMIT     = 200000;

  // ----------------------------------------------------------------------------
  // Controller and macro model
  // ----------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       req = 1'b0;
  logic       we = 1'b0;
  logic [5:0] addr = 6'd0;
  logic [3:0] wdata = 4'd0;
  logic       ready;
  logic [3:0] rdata;
  logic       rvalid;
  logic       wfail;
  logic [2:0] wcycles;

  logic [3:0] row, wsel, din;
  logic       rd, wr, first;
  logic [3:0] row_pin, wsel_pin, din_pin;
  logic       rd_pin, wr_pin, first_pin;
  logic [3:0] dout;
  logic       done;

  real vdd = 0.90;
  real vwwl_low = 0.75;
  real vss = 0.0;
  real edge_delay_ns = 0.3;

  always #(PERIOD_NS / 2) clk = !clk;

  sram_ctrl controller (
      .clk, .rst_n, .req, .we, .addr, .wdata, .ready, .rdata, .rvalid, .wfail, .wcycles,
      .row, .wsel, .din, .rd, .wr, .first, .dout, .done
  );

  // The controller's edges reach the macro pins edge_delay_ns after CLK rise
  always @(row or wsel or din or rd or wr or first)
    {row_pin, wsel_pin, din_pin, rd_pin, wr_pin, first_pin} <= #(edge_delay_ns)
        {row, wsel, din, rd, wr, first};

  sram256_model #(.CORNER("tt"), .SEED(1)) macro (
      .CLK(clk), .RD(rd_pin), .WR(wr_pin), .FIRST(first_pin), .ROW(row_pin), .WSEL(wsel_pin),
      .DIN(din_pin), .DOUT(dout), .DONE(done), .VDD(vdd), .VWWL_LOW(vwwl_low), .VSS(vss)
  );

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
  int edge_count = 0;

  longint unsigned stimulus_state = 64'd7919;

  function automatic int next_random(input int limit);
    stimulus_state = stimulus_state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return int'((stimulus_state >> 33) % 64'(limit));
  endfunction

  function automatic int cell_index(input int address, input int bit_index);
    return (address >> 2) * 16 + 4 * bit_index + address % 4;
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
  // if the model says so, and otherwise on the second, at VDD.

  function automatic int expected_pulses(input int address, input logic [3:0] data);
    int most, need, index;
    most = 1;
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      if (reference[address][bit_index] !== data[bit_index]) begin
        index = cell_index(address, bit_index);
        if (weak_cell[index])
          need = (weak_pulses[index] == NEVER) ? FAILED : weak_pulses[index];
        else
          need = macro.writes_first(address >> 2, 4 * bit_index + address % 4, data[bit_index]) ? 1 : 2;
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
    macro.weaken(address >> 2, 4 * bit_index + address % 4, pulses);
  endtask

  // every cell of the row against the reference, half-selected words included
  task automatic check_row(input int address);
    int first_word;
    first_word = address & ~3;
    for (int word = first_word; word < first_word + 4; word++)
      for (int bit_index = 0; bit_index < 4; bit_index++)
        check(macro.peek(word >> 2, 4 * bit_index + word % 4) === reference[word][bit_index],
              $sformatf("cell of word %0d bit %0d holds %b, expected %b", word, bit_index,
                        macro.peek(word >> 2, 4 * bit_index + word % 4), reference[word][bit_index]));
  endtask

  // ----------------------------------------------------------------------------
  // Requests
  // ----------------------------------------------------------------------------

  typedef struct packed {
    logic       write;
    logic [5:0] address;
    logic [3:0] data;
    logic [1:0] gap;
  } request_t;

  localparam int REQUESTS = RANDOM_REQUESTS + 64;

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
  // and drives its next request DRIVE_NS after it.

  typedef enum logic [1:0] {IDLE, READ, WRITE} kind_t;

  kind_t      flight_kind = IDLE;
  int         flight_edge;
  int         flight_address;
  int         flight_pulses;
  logic [3:0] flight_expected;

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
      addr  = req ? pending.address : 6'd0;
      wdata = req ? pending.data : 4'd0;

      // sample point, before the edge
      #(PERIOD_NS - DRIVE_NS - SAMPLE_NS);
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
        check(rdata === due_expected,
              $sformatf("read of %0d gave %b, expected %b", due_address, rdata, due_expected));
      end
      if (write_due) begin
        if (wcycles >= 3'd1 && wcycles <= 3'(FAILED)) writes[wcycles]++;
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
    made.address = 6'(address);
    made.data    = data;
    made.gap     = 2'(gap);
    return made;
  endfunction

  // one weak cell in each word, every word select and bit position once
  localparam int WORD_TWO   = 6'd9;
  localparam int WORD_THREE = 6'd22;
  localparam int WORD_FOUR  = 6'd39;
  localparam int WORD_NEVER = 6'd60;

  initial begin
    logic [3:0] pattern;

    foreach (writes[count]) writes[count] = 0;
    void'($value$plusargs("edge_delay_ns=%f", edge_delay_ns));

    // Array contents
    for (int address = 0; address < WORDS; address++) begin
      pattern = 4'(next_random(16));
      reference[address] = pattern;
      for (int bit_index = 0; bit_index < 4; bit_index++)
        macro.poke(address >> 2, 4 * bit_index + address % 4, pattern[bit_index]);
    end

    // Weak cells
    weaken(WORD_TWO,   0, 2);
    weaken(WORD_THREE, 1, 3);
    weaken(WORD_FOUR,  2, 4);
    weaken(WORD_NEVER, 3, NEVER);

    // Directed: reads, writes of 1 to 4 pulses and a failed one, each read back
    push(request(0, 5, 4'd0, 0));
    push(request(0, 10, 4'd0, 1));
    push(request(1, 5, ~reference[5], 0));
    push(request(0, 5, 4'd0, 0));
    push(request(1, WORD_TWO, reference[WORD_TWO] ^ 4'b0001, 0));
    push(request(0, WORD_TWO, 4'd0, 0));
    push(request(1, WORD_THREE, reference[WORD_THREE] ^ 4'b0010, 1));
    push(request(0, WORD_THREE, 4'd0, 0));
    push(request(1, WORD_FOUR, reference[WORD_FOUR] ^ 4'b0100, 0));
    push(request(0, WORD_FOUR, 4'd0, 0));
    push(request(1, WORD_NEVER, reference[WORD_NEVER] ^ 4'b1000, 2));
    push(request(0, WORD_NEVER, 4'd0, 0));

    // Back-to-back: same word, same row, other row, rewrite of the same data
    push(request(1, 20, 4'b1010, 0));
    push(request(1, 21, 4'b0101, 0));
    push(request(0, 20, 4'd0, 0));
    push(request(0, 21, 4'd0, 0));
    push(request(1, 45, 4'b1111, 0));
    push(request(1, 45, 4'b1111, 0));
    push(request(0, 45, 4'd0, 0));
    push(request(1, WORD_TWO, 4'b0110, 0));
    push(request(1, WORD_NEVER, 4'b0000, 0));
    push(request(0, 63, 4'd0, 0));

    // Random traffic, a quarter of it on the weak words
    for (int count = 0; count < RANDOM_REQUESTS; count++) begin
      int address;
      case (next_random(16))
        0: address = WORD_TWO;
        1: address = WORD_THREE;
        2: address = WORD_FOUR;
        3: address = WORD_NEVER;
        default: address = next_random(WORDS);
      endcase
      push(request(next_random(2), address, 4'(next_random(16)), next_random(4) == 0 ? next_random(4) : 0));
    end

    // Reset over three edges, released at a drive point
    #(PERIOD_NS / 2 + 2 * PERIOD_NS + DRIVE_NS);
    edge_count = 3;
    rst_n = 1'b1;

    run();

    // Coverage: every write count and a failed write must have been reached
    for (int count = 1; count <= FAILED; count++)
      check(writes[count] > 0, $sformatf("no write of %0d write cycles was seen", count));
    check(reads > 0, "no read was checked");

    $display("edge_delay_ns = %.2f", edge_delay_ns);
    $display("reads = %0d", reads);
    $display("writes_1 = %0d", writes[1]);
    $display("writes_2 = %0d", writes[2]);
    $display("writes_3 = %0d", writes[3]);
    $display("writes_4 = %0d", writes[4]);
    $display("writes_failed = %0d", writes[FAILED]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("model_warnings = %0d", macro.warnings);
    $finish;
  end

endmodule
