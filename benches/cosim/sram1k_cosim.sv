// ------------------------------------------------------------------------------
// sram1k_cosim.sv  co-simulated bank controller and request driver
// ------------------------------------------------------------------------------
// d_cosim sees exactly one input and one output vector, so the bit layout
// below is fixed. benches/bank_controller.inc relies on it.

module sram1k_cosim (
    input  logic [23:0] in,
    output logic [45:0] out
);

  localparam int BANKS = 4;

  logic        clk;
  logic        rst_n;
  logic [15:0] dout;
  logic [3:0]  done;
  logic [1:0]  select;

  logic        req;
  logic        we;
  logic [7:0]  addr;
  logic [3:0]  wdata;
  logic        ready;
  logic [3:0]  rdata;
  logic        rvalid;
  logic        wfail;
  logic [2:0]  wcycles;
  logic        finished;

  logic [3:0]  row;
  logic [3:0]  wsel;
  logic [3:0]  din;
  logic [3:0]  rd;
  logic [3:0]  wr;
  logic        first;

  // Input vector
  assign clk    = in[0];
  assign rst_n  = in[1];
  assign dout   = in[17:2];
  assign done   = in[21:18];
  assign select = in[23:22];

  sram_ctrl #(.BANKS(BANKS)) controller (
      .clk, .rst_n,
      .req, .we, .addr, .wdata, .ready, .rdata, .rvalid, .wfail, .wcycles,
      .row, .wsel, .din, .rd, .wr, .first, .dout, .done
  );

  request_driver #(.ADDRESS_BITS(8), .LEAD_IN_CYCLES(2'd1)) driver (
      .clk, .rst_n, .select, .ready,
      .req, .we, .addr, .wdata, .finished
  );

  // Output vector, macro side then monitors
  assign out[3:0]   = row;
  assign out[7:4]   = wsel;
  assign out[11:8]  = din;
  assign out[15:12] = rd;
  assign out[19:16] = wr;
  assign out[20]    = first;
  assign out[21]    = req;
  assign out[22]    = we;
  assign out[30:23] = addr;
  assign out[34:31] = wdata;
  assign out[35]    = ready;
  assign out[36]    = rvalid;
  assign out[40:37] = rdata;
  assign out[41]    = wfail;
  assign out[44:42] = wcycles;
  assign out[45]    = finished;

endmodule
