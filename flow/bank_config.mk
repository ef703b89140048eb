# ------------------------------------------------------------------------------
# bank_config.mk  stock ihp-sg13g2 flow settings for the bank's sram_ctrl
# ------------------------------------------------------------------------------

export DESIGN_NICKNAME    = sram_ctrl_bank
export VERILOG_TOP_PARAMS = BANKS 4
export MACRO_BANKS        = 4

include $(dir $(lastword $(MAKEFILE_LIST)))config.mk
