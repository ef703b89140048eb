// ------------------------------------------------------------------------------
// reset_tb.sv  reset test of sram_ctrl, unknown outputs
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD_NS    = 20.0;
  localparam real EDGE_DELAY   = 0.3;
  localparam int  RESET_EDGES  = 4;
  localparam int  ACTIVE_EDGES = 40;

  // Registers start unknown, and rst_n is undriven until it is asserted
  logic       clk = 1'b0;
  logic       rst_n;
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

  always #(PERIOD_NS / 2) clk = !clk;

  sram_ctrl controller (
      .clk, .rst_n, .req, .we, .addr, .wdata, .ready, .rdata, .rvalid, .wfail, .wcycles,
      .row, .wsel, .din, .rd, .wr, .first, .dout, .done
  );

  always @(row or wsel or din or rd or wr or first)
    {row_pin, wsel_pin, din_pin, rd_pin, wr_pin, first_pin} <= #(EDGE_DELAY)
        {row, wsel, din, rd, wr, first};

  sram256_model #(.CORNER("tt"), .SEED(1)) macro (
      .CLK(clk), .RD(rd_pin), .WR(wr_pin), .FIRST(first_pin), .ROW(row_pin), .WSEL(wsel_pin),
      .DIN(din_pin), .DOUT(dout), .DONE(done), .VDD(vdd), .VWWL_LOW(vwwl_low), .VSS(vss)
  );

  // ----------------------------------------------------------------------------
  // Output check
  // ----------------------------------------------------------------------------
  // Every output bit is checked 1 ns after each CLK rise, once the
  // registers have settled and before RE opens the macro's output latches,
  // and 1 ns before the next rise, where a system samples them.

  localparam int OUTPUT_BITS = 25;

  int checks = 0;
  int unknowns = 0;

  task automatic check_outputs(input string phase);
    logic [OUTPUT_BITS-1:0] outputs;
    outputs = {ready, rdata, rvalid, wfail, wcycles, row, wsel, din, rd, wr, first};
    for (int index = 0; index < OUTPUT_BITS; index++) begin
      checks++;
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknowns++;
        if (unknowns <= 10)
          $display("UNKNOWN at %.1f ns (%s): output bit %0d of {ready, rdata, rvalid, wfail, wcycles, row, wsel, din, rd, wr, first} is %b",
                   $realtime, phase, index, outputs[index]);
      end
    end
  endtask

  // ----------------------------------------------------------------------------
  // Reset, checks and traffic
  // ----------------------------------------------------------------------------

  initial begin
    macro.fill(1'b0);
    #1.0;
    rst_n = 1'b0;
    repeat (RESET_EDGES) @(posedge clk);
    #2.0;
    rst_n = 1'b1;
  end

  initial begin
    #2.0;
    check_outputs("reset asserted");
    repeat (RESET_EDGES + ACTIVE_EDGES) begin
      @(posedge clk);
      #1.0;
      check_outputs(rst_n === 1'b1 ? "after reset" : "reset held");
      #(PERIOD_NS - 2.0);
      check_outputs(rst_n === 1'b1 ? "after reset" : "reset held");
    end
    $display("reset_outputs = %0d", OUTPUT_BITS);
    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $display("model_warnings = %0d", macro.warnings);
    $finish;
  end

  // request held from a drive point until an edge takes it
  task automatic request(input logic write, input logic [5:0] address, input logic [3:0] data);
    bit taken;
    req = 1'b1;
    we = write;
    addr = address;
    wdata = data;
    do begin
      #(PERIOD_NS - 3.0);
      taken = ready === 1'b1;
      #3.0;
    end while (!taken);
    req = 1'b0;
  endtask

  initial begin
    wait (rst_n === 1'b1);
    repeat (3) @(posedge clk);
    #2.0;
    request(1'b1, 6'd13, 4'b1011);
    request(1'b0, 6'd13, 4'd0);
    request(1'b1, 6'd50, 4'b0110);
    request(1'b1, 6'd50, 4'b0110);
    request(1'b0, 6'd50, 4'd0);
  end

endmodule
