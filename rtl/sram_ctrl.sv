// ------------------------------------------------------------------------------
// sram_ctrl.sv  write-cycle controller for sram256 macros
// ------------------------------------------------------------------------------

// BANKS = 1 is the single macro. With BANKS = 4 (sram1k) the top address
// bits pick the macro, whose RD and WR alone move.
module sram_ctrl #(
    parameter  int BANKS        = 1,
    localparam int BANK_BITS    = BANKS > 1 ? $clog2(BANKS) : 0,
    localparam int ADDRESS_BITS = 6 + BANK_BITS
) (
    input  logic                    clk,
    input  logic                    rst_n,

    input  logic                    req,
    input  logic                    we,
    input  logic [ADDRESS_BITS-1:0] addr,
    input  logic [3:0]              wdata,
    output logic                    ready,
    output logic [3:0]              rdata,
    output logic                    rvalid,
    output logic                    wfail,
    output logic [2:0]              wcycles,

    output logic [3:0]              row,
    output logic [3:0]              wsel,
    output logic [3:0]              din,
    output logic [BANKS-1:0]        rd,
    output logic [BANKS-1:0]        wr,
    output logic                    first,
    input  logic [4*BANKS-1:0]      dout,
    input  logic [BANKS-1:0]        done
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

  // Bank decode
  // The bank is registered with the request, and the addressed macro's DOUT
  // and DONE are taken by it. An idle macro's latches keep their last values.
  logic [BANKS-1:0] bank;
  logic [BANKS-1:0] requested_bank;
  logic [3:0]       dout_bank;
  logic             done_bank;

  if (BANKS > 1) begin : decode
    assign requested_bank = BANKS'(1) << addr[ADDRESS_BITS-1:6];
  end else begin : single
    assign requested_bank = 1'b1;
  end

  always_comb begin
    dout_bank = 4'd0;
    done_bank = 1'b0;
    for (int index = 0; index < BANKS; index++)
      if (bank[index]) begin
        dout_bank = dout[4*index +: 4];
        done_bank = done[index];
      end
  end

  // Handshake
  // ready follows done combinationally in write cycles 2 to 5, so it can
  // glitch while the macro settles. Sample it only at the clock edge.
  assign writing    = write_cycle != 3'd0;
  assign write_ends = write_cycle >= 3'd2 && (done_bank || write_cycle == LAST_WRITE_CYCLE);
  assign ready      = !writing || write_ends;
  assign take       = req && ready;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      write_cycle <= 3'd0;
      reading     <= 1'b0;
      bank        <= '0;
      rdata       <= 4'd0;
      rvalid      <= 1'b0;
      wfail       <= 1'b0;
      wcycles     <= 3'd0;
      row         <= 4'd0;
      wsel        <= 4'd0;
      din         <= 4'd0;
      rd          <= '0;
      wr          <= '0;
      first       <= 1'b0;
    end else begin

      // Read result
      rvalid <= reading;
      if (reading)
        rdata <= dout_bank;

      // Write result
      if (write_ends) begin
        wfail   <= !done_bank;
        wcycles <= done_bank ? write_cycle - 3'd1 : FAILED_WRITE_COST;
      end

      // Next macro cycle
      if (take) begin
        row         <= addr[5:2];
        wsel        <= 4'b0001 << addr[1:0];
        bank        <= requested_bank;
        rd          <= requested_bank;
        wr          <= we ? requested_bank : '0;
        first       <= we;
        reading     <= !we;
        write_cycle <= we ? 3'd1 : 3'd0;
        // Load din on writes only, so reads leave the data lines quiet
        if (we)
          din <= wdata;
      end else if (writing && !write_ends) begin
        write_cycle <= write_cycle + 3'd1;
        first       <= 1'b0;
        wr          <= write_cycle < LAST_PULSE_CYCLE ? bank : '0;
      end else begin
        write_cycle <= 3'd0;
        reading     <= 1'b0;
        rd          <= '0;
        wr          <= '0;
        first       <= 1'b0;
      end
    end
  end

endmodule
