// ------------------------------------------------------------------------------
// sram_ctrl.sv  write-cycle controller for the sram256 macro
// ------------------------------------------------------------------------------

module sram_ctrl (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       req,
    input  logic       we,
    input  logic [5:0] addr,
    input  logic [3:0] wdata,
    output logic       ready,
    output logic [3:0] rdata,
    output logic       rvalid,
    output logic       wfail,
    output logic [2:0] wcycles,

    output logic [3:0] row,
    output logic [3:0] wsel,
    output logic [3:0] din,
    output logic       rd,
    output logic       wr,
    output logic       first,
    input  logic [3:0] dout,
    input  logic       done
);

  localparam logic [2:0] LAST_WRITE_CYCLE  = 3'd5;
  localparam logic [2:0] LAST_PULSE_CYCLE  = 3'd4;
  localparam logic [2:0] FAILED_WRITE_COST = 3'd5;

  // Write cycle 1 to 5 of the write in flight, 0 when no write is in flight
  logic [2:0] write_cycle;
  logic       reading;
  logic       writing;
  logic       write_ends;
  logic       take;

  // Handshake
  // ready follows done combinationally in write cycles 2 to 5, so it can
  // glitch while the macro settles. Sample it only at the clock edge.
  assign writing    = write_cycle != 3'd0;
  assign write_ends = write_cycle >= 3'd2 && (done || write_cycle == LAST_WRITE_CYCLE);
  assign ready      = !writing || write_ends;
  assign take       = req && ready;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      write_cycle <= 3'd0;
      reading     <= 1'b0;
      rdata       <= 4'd0;
      rvalid      <= 1'b0;
      wfail       <= 1'b0;
      wcycles     <= 3'd0;
      row         <= 4'd0;
      wsel        <= 4'd0;
      din         <= 4'd0;
      rd          <= 1'b0;
      wr          <= 1'b0;
      first       <= 1'b0;
    end else begin

      // Read result
      rvalid <= reading;
      if (reading)
        rdata <= dout;

      // Write result
      if (write_ends) begin
        wfail   <= !done;
        wcycles <= done ? write_cycle - 3'd1 : FAILED_WRITE_COST;
      end

      // Next macro cycle
      if (take) begin
        row         <= addr[5:2];
        wsel        <= 4'b0001 << addr[1:0];
        rd          <= 1'b1;
        wr          <= we;
        first       <= we;
        reading     <= !we;
        write_cycle <= we ? 3'd1 : 3'd0;
        // Load din on writes only, so reads leave the data lines quiet
        if (we)
          din <= wdata;
      end else if (writing && !write_ends) begin
        write_cycle <= write_cycle + 3'd1;
        first       <= 1'b0;
        wr          <= write_cycle < LAST_PULSE_CYCLE;
      end else begin
        write_cycle <= 3'd0;
        reading     <= 1'b0;
        rd          <= 1'b0;
        wr          <= 1'b0;
        first       <= 1'b0;
      end
    end
  end

endmodule
