// ------------------------------------------------------------------------------
// sram1k_model.sv  real-number model of the sram1k bank
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Icarus 13 cannot pass a parameter on to a string parameter (its open bug
// "parameter string cannot be referenced in parameter-override expressions"),
// so CORNER is untyped here and reaches each macro as a literal chosen by
// name. A macro is then bank[n].corner.macro.
`define SRAM1K_MACRO(name) \
    sram256_model #(.CORNER(name), .SEED(SEED), .BANK_INDEX(index)) macro ( \
        .CLK, .RD(RD[index]), .WR(WR[index]), .FIRST, .ROW, .WSEL, .DIN, \
        .DOUT(DOUT[4*index +: 4]), .DONE(DONE[index]), .VDD, .VWWL_LOW, .VSS);

module sram1k_model #(
    parameter        CORNER = "tt",
    parameter int    SEED   = 1
) (
    input  logic        CLK,
    input  logic [3:0]  RD,
    input  logic [3:0]  WR,
    input  logic        FIRST,
    input  logic [3:0]  ROW,
    input  logic [3:0]  WSEL,
    input  logic [3:0]  DIN,
    output logic [15:0] DOUT,
    output logic [3:0]  DONE,
    input  real         VDD,
    input  real         VWWL_LOW,
    input  real         VSS
);

  // Macro n drives DOUT[4n+3:4n] and DONE[n]
  for (genvar index = 0; index < 4; index++) begin : bank
    if (CORNER == "tt") begin : corner
      `SRAM1K_MACRO("tt")
    end else if (CORNER == "ss_cold") begin : corner
      `SRAM1K_MACRO("ss_cold")
    end else if (CORNER == "ff_hot") begin : corner
      `SRAM1K_MACRO("ff_hot")
    end else if (CORNER == "sf_cold") begin : corner
      `SRAM1K_MACRO("sf_cold")
    end else if (CORNER == "fs_hot") begin : corner
      `SRAM1K_MACRO("fs_hot")
    end else begin : corner
      initial $fatal(1, "sram1k_model: no corner '%0s' in the table", CORNER);
    end
  end

endmodule

`undef SRAM1K_MACRO
