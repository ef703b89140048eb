// ------------------------------------------------------------------------------
// sram256_window.svh  input window of the sram256 model
// ------------------------------------------------------------------------------
// Earliest and latest input edge after the CLK rise, in ns. The earliest
// bound, and the latest at tt, ff_hot and fs_hot, are t_IN of the sram256
// datasheet (section 3). The latest at ss_cold and sf_cold is the controller
// flow's slow-corner bound (sram256 overview, section 6), which the row
// flow_window_slow_late holds.

// Icarus 13 compares a string with a case label as a vector of the label's
// width, so the corners are told apart with ==.
task automatic load_window(input string name, output bit found);
  found = 1'b1;
  if      (name == "tt")      begin window_earliest_ns = 0.1; window_latest_ns = 0.8; end
  else if (name == "ss_cold") begin window_earliest_ns = 0.1; window_latest_ns = 2.4; end
  else if (name == "ff_hot")  begin window_earliest_ns = 0.1; window_latest_ns = 0.8; end
  else if (name == "sf_cold") begin window_earliest_ns = 0.1; window_latest_ns = 2.4; end
  else if (name == "fs_hot")  begin window_earliest_ns = 0.1; window_latest_ns = 0.8; end
  else found = 1'b0;
endtask
