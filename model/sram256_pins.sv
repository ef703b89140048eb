// ------------------------------------------------------------------------------
// sram256_pins.sv  sram256 model with the macro's scalar pins
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Icarus 13 cannot pass a parameter on to a string parameter, so CORNER is
// untyped, as in the bank model, and reaches the model as a literal chosen by
// name. The model is then corner.model.
`define SRAM256_PINS_MODEL(name) \
    sram256_model #(.CORNER(name), .SEED(SEED)) model ( \
        .CLK, .RD, .WR, .FIRST, \
        .ROW ({ROW3, ROW2, ROW1, ROW0}), \
        .WSEL({WSEL3, WSEL2, WSEL1, WSEL0}), \
        .DIN ({DIN3, DIN2, DIN1, DIN0}), \
        .DOUT({DOUT3, DOUT2, DOUT1, DOUT0}), \
        .DONE, .VDD, .VWWL_LOW, .VSS);

// Ports in the order of the sram256 subcircuit
module sram256_pins #(
    parameter        CORNER = "tt",
    parameter int    SEED   = 1
) (
    input  logic CLK,
    input  logic RD,
    input  logic WR,
    input  logic FIRST,
    input  logic ROW0,
    input  logic ROW1,
    input  logic ROW2,
    input  logic ROW3,
    input  logic WSEL0,
    input  logic WSEL1,
    input  logic WSEL2,
    input  logic WSEL3,
    input  logic DIN0,
    input  logic DIN1,
    input  logic DIN2,
    input  logic DIN3,
    output logic DOUT0,
    output logic DOUT1,
    output logic DOUT2,
    output logic DOUT3,
    output logic DONE,
    input  real  VDD,
    input  real  VWWL_LOW,
    input  real  VSS
);

  if (CORNER == "tt") begin : corner
    `SRAM256_PINS_MODEL("tt")
  end else if (CORNER == "ss_cold") begin : corner
    `SRAM256_PINS_MODEL("ss_cold")
  end else if (CORNER == "ff_hot") begin : corner
    `SRAM256_PINS_MODEL("ff_hot")
  end else if (CORNER == "sf_cold") begin : corner
    `SRAM256_PINS_MODEL("sf_cold")
  end else if (CORNER == "fs_hot") begin : corner
    `SRAM256_PINS_MODEL("fs_hot")
  end else begin : corner
    initial $fatal(1, "sram256_pins: no corner '%0s' in the table", CORNER);
  end

endmodule

`undef SRAM256_PINS_MODEL
