// ------------------------------------------------------------------------------
// sram256_cosim.sv  co-simulated controller and request driver
// ------------------------------------------------------------------------------
// d_cosim sees exactly one input and one output vector, so the bit layout
// below is fixed. The SPICE decks and the waveform checker rely on it.

module sram256_cosim (
    input  logic [8:0]  in,
    output logic [37:0] out
);

  logic       clk;
  logic       rst_n;
  logic [3:0] dout;
  logic       done;
  logic [1:0] select;

  logic       req;
  logic       we;
  logic [5:0] addr;
  logic [3:0] wdata;
  logic       ready;
  logic [3:0] rdata;
  logic       rvalid;
  logic       wfail;
  logic [2:0] wcycles;
  logic       finished;

  logic [3:0] row;
  logic [3:0] wsel;
  logic [3:0] din;
  logic       rd;
  logic       wr;
  logic       first;

  // Input vector
  assign clk    = in[0];
  assign rst_n  = in[1];
  assign dout   = in[5:2];
  assign done   = in[6];
  assign select = in[8:7];

  sram_ctrl controller (
      .clk, .rst_n,
      .req, .we, .addr, .wdata, .ready, .rdata, .rvalid, .wfail, .wcycles,
      .row, .wsel, .din, .rd, .wr, .first, .dout, .done
  );

  request_driver driver (
      .clk, .rst_n, .select, .ready,
      .req, .we, .addr, .wdata, .finished
  );

  // Output vector, macro side then monitors
  assign out[3:0]   = row;
  assign out[7:4]   = wsel;
  assign out[11:8]  = din;
  assign out[12]    = rd;
  assign out[13]    = wr;
  assign out[14]    = first;
  assign out[15]    = req;
  assign out[16]    = we;
  assign out[22:17] = addr;
  assign out[26:23] = wdata;
  assign out[27]    = ready;
  assign out[28]    = rvalid;
  assign out[32:29] = rdata;
  assign out[33]    = wfail;
  assign out[36:34] = wcycles;
  assign out[37]    = finished;

endmodule
