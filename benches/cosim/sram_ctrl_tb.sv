// ------------------------------------------------------------------------------
// sram_ctrl_tb.sv  controller testbench with a behavioural macro
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sram_ctrl_tb;

  localparam int NEVER       = 99;
  localparam int CYCLE_LIMIT = 10;

  logic       clk;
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
  logic [3:0] row;
  logic [3:0] wsel;
  logic [3:0] din;
  logic       rd;
  logic       wr;
  logic       first;
  logic [3:0] dout;
  logic       done;

  int passed = 0;
  int failed = 0;

  initial begin
    clk = 1'b0;
    forever #10 clk = !clk;
  end

  sram_ctrl dut (.*);

  // ------------------------------------------------------------------------------
  // Behavioural macro
  // ------------------------------------------------------------------------------
  // The stub answers done once the cell has seen pulses_needed pulses. The
  // short pulse of write cycle 1 counts as the first one.

  logic [3:0] memory [64];
  int         pulses_needed = 1;
  int         pulses;
  int         cycle_in_write;
  logic       writing;
  logic [1:0] word;

  initial begin
    foreach (memory[i])
      memory[i] = 4'd0;
    writing = 1'b0;
  end

  always_comb begin
    word = 2'd0;
    for (int i = 0; i < 4; i++)
      if (wsel[i])
        word = 2'(i);
  end

  assign done = writing && !first && pulses >= pulses_needed;
  assign dout = rd ? memory[{row, word}] : 4'd0;

  always @(posedge clk) begin
    if (rd && wr && first) begin
      writing        <= 1'b1;
      pulses         <= 1;
      cycle_in_write <= 2;
    end else if (writing) begin
      if (done || cycle_in_write == 5) begin
        writing <= 1'b0;
        if (done)
          memory[{row, word}] <= din;
      end else begin
        cycle_in_write <= cycle_in_write + 1;
        if (wr)
          pulses <= pulses + 1;
      end
    end
  end

  // ------------------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------------------

  task automatic check(input string name, input logic condition);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t", name, $time);
    end
  endtask

  // A controller that never raises ready fails here rather than hanging
  task automatic wait_ready();
    int cycles = 0;
    do begin
      @(posedge clk);
      cycles++;
    end while (!ready && cycles < CYCLE_LIMIT);
    check("ready within the cycle limit", ready);
  endtask

  // Presents one request and returns the number of cycles from the edge that
  // takes it to the edge that completes it.
  task automatic run_request(input logic write, input logic [5:0] address,
                             input logic [3:0] data, output int cycles);
    @(negedge clk);
    req   = 1'b1;
    we    = write;
    addr  = address;
    wdata = data;
    wait_ready();
    @(negedge clk);
    req = 1'b0;
    check("wsel one-hot", wsel == 4'b0001 << address[1:0]);
    check("row", row == address[5:2]);
    check("first only with a write", first == write);
    cycles = 1;
    while (cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      if (ready)
        break;
      cycles++;
    end
  endtask

  task automatic write_word(input logic [5:0] address, input logic [3:0] data,
                            input int needed, input int expected_cycles,
                            input logic expected_fail);
    int cycles;
    pulses_needed = needed;
    run_request(1'b1, address, data, cycles);
    #1;
    check($sformatf("write %0d pulses: cycles %0d", needed, cycles),
          cycles == expected_cycles);
    check($sformatf("write %0d pulses: wcycles %0d", needed, wcycles),
          int'(wcycles) == (expected_fail ? 5 : needed));
    check($sformatf("write %0d pulses: wfail %0b", needed, wfail),
          wfail == expected_fail);
    check("macro idle after write", !rd && !wr && !first);
  endtask

  task automatic read_word(input logic [5:0] address, input logic [3:0] expected);
    int cycles;
    run_request(1'b0, address, 4'hx, cycles);
    check("read takes one cycle", cycles == 1);
    #1;
    check($sformatf("read %02h: rvalid", address), rvalid);
    check($sformatf("read %02h: rdata %h", address, rdata), rdata == expected);
    @(posedge clk);
    #1;
    check("rvalid lasts one cycle", !rvalid);
    check("macro idle after read", !rd && !wr && !first);
  endtask

  // Macro lines in write cycles 2 to 5
  always @(posedge clk) begin
    if (writing && cycle_in_write < 5)
      check($sformatf("write cycle %0d lines", cycle_in_write), rd && wr && !first);
    if (writing && cycle_in_write == 5)
      check("write cycle 5 lines", rd && !wr && !first);
  end

  // ------------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------------

  initial begin
    int cycles;
    logic [3:0] held_row;
    logic [3:0] held_wsel;
    logic [3:0] held_din;

    #35;
    check("reset rdata", rdata == 4'd0 && !rvalid);
    check("reset result", wcycles == 3'd0 && !wfail);
    check("reset macro side", row == 4'd0 && wsel == 4'd0 && din == 4'd0
                              && !rd && !wr && !first);
    check("ready when idle", ready);
    rst_n = 1'b1;

    write_word(6'h14, 4'hA, 1, 2, 1'b0);
    write_word(6'h15, 4'h5, 2, 3, 1'b0);
    write_word(6'h16, 4'hC, 4, 5, 1'b0);
    write_word(6'h17, 4'h3, NEVER, 5, 1'b1);
    write_word(6'h28, 4'h9, 3, 4, 1'b0);

    read_word(6'h14, 4'hA);
    read_word(6'h15, 4'h5);
    read_word(6'h16, 4'hC);
    read_word(6'h17, 4'h0);
    read_word(6'h28, 4'h9);
    read_word(6'h29, 4'h0);

    // Idle holds the address lines
    held_row  = row;
    held_wsel = wsel;
    held_din  = din;
    repeat (3) @(posedge clk);
    #1;
    check("idle holds row, wsel and din",
          row == held_row && wsel == held_wsel && din == held_din);

    // Back-to-back requests: a read taken at the edge that completes a write
    pulses_needed = 2;
    @(negedge clk);
    req = 1'b1; we = 1'b1; addr = 6'h2B; wdata = 4'h6;
    wait_ready();
    @(negedge clk);
    we = 1'b0; addr = 6'h2B;
    cycles = 0;
    do begin
      @(posedge clk);
      cycles++;
    end while (!ready && cycles < CYCLE_LIMIT);
    #1;
    check("back-to-back write completes", wcycles == 3'd2 && !wfail && cycles == 3);
    check("read starts at the write's last edge", rd && !wr && !first);
    @(negedge clk);
    addr = 6'h2A;
    @(posedge clk);
    #1;
    check("back-to-back read data", rvalid && rdata == 4'h6);
    check("second read issued", rd && wsel == 4'b0100);
    @(negedge clk);
    req = 1'b0;
    @(posedge clk);
    #1;
    check("second read data", rvalid && rdata == 4'h0);
    @(posedge clk);
    #1;
    check("idle after reads", !rvalid && !rd);

    // Reset in the middle of a write
    pulses_needed = NEVER;
    @(negedge clk);
    req = 1'b1; we = 1'b1; addr = 6'h00; wdata = 4'hF;
    @(posedge clk);
    @(negedge clk);
    req = 1'b0;
    @(posedge clk);
    #3;
    rst_n = 1'b0;
    #1;
    check("asynchronous reset", !rd && !wr && !first && row == 4'd0
                                && wcycles == 3'd0 && !wfail);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "controller testbench failed");
    $finish;
  end

endmodule
