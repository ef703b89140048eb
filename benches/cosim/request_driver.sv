// ------------------------------------------------------------------------------
// request_driver.sv  plays a request program into the controller
// ------------------------------------------------------------------------------

// The bank's bench takes one lead-in cycle, so that its program fits in
// 20 clock periods.
module request_driver #(
    parameter int         ADDRESS_BITS   = 6,
    parameter logic [1:0] LEAD_IN_CYCLES = 2'd2
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic [1:0]              select,
    input  logic                    ready,
    output logic                    req,
    output logic                    we,
    output logic [ADDRESS_BITS-1:0] addr,
    output logic [3:0]              wdata,
    output logic                    finished
);

  `include "programs.svh"

  localparam logic [1:0] OP_END   = 2'd0;
  localparam logic [1:0] OP_WRITE = 2'd1;
  localparam logic [1:0] OP_READ  = 2'd2;
  localparam logic [1:0] OP_IDLE  = 2'd3;

  logic [1:0]                      lead_in;
  logic [PROGRAM_ADDRESS_BITS-1:0] slot;
  logic [7:0]                      idle_left;
  logic                            ended;
  logic                            pending;
  // The macro's programs leave the top two address bits of a word unused.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [21:0]                     word;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [1:0]                      kind;
  logic                            fetch;

  // Operation word
  assign word = PROGRAM_ROM[slot];
  assign kind = word[21:20];

  // A new operation is fetched when the one on req has been taken
  assign fetch = lead_in == LEAD_IN_CYCLES && !ended && idle_left == 8'd0
                 && (!req || ready);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lead_in   <= 2'd0;
      slot      <= '0;
      idle_left <= 8'd0;
      ended     <= 1'b0;
      pending   <= 1'b0;
      req       <= 1'b0;
      we        <= 1'b0;
      addr      <= '0;
      wdata     <= 4'd0;
      finished  <= 1'b0;
    end else begin

      // Lead-in with req low
      if (lead_in != LEAD_IN_CYCLES)
        lead_in <= lead_in + 2'd1;
      if (lead_in == LEAD_IN_CYCLES - 2'd1)
        slot <= PROGRAM_START[select];

      // Completion of the last request taken
      // Once a request is taken, the first later edge with ready high is the
      // edge that completes it (reads free ready at once, writes at the end).
      if (req && ready)
        pending <= 1'b1;
      else if (ready)
        pending <= 1'b0;

      if (idle_left != 8'd0)
        idle_left <= idle_left - 8'd1;

      // Fetch
      if (fetch) begin
        case (kind)
          OP_WRITE, OP_READ: begin
            req   <= 1'b1;
            we    <= kind == OP_WRITE;
            addr  <= word[12 +: ADDRESS_BITS];
            wdata <= word[11:8];
          end
          OP_IDLE: begin
            req       <= 1'b0;
            idle_left <= word[7:0] - 8'd1;
          end
          default: begin
            req   <= 1'b0;
            ended <= 1'b1;
          end
        endcase
        if (kind != OP_END)
          slot <= slot + 1'b1;
      end

      if (ended && !pending)
        finished <= 1'b1;
    end
  end

endmodule
