// ------------------------------------------------------------------------------
// sram256_model.sv  real-number model of the sram256 macro
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// The macro's cycle is a chain of timed events after each clock edge, which
// reads best with blocking assignments in edge-triggered processes. Its
// delays come from the corner table and are never zero.
/* verilator lint_off BLKSEQ */
/* verilator lint_off ZERODLY */

module sram256_model #(
    parameter string CORNER     = "tt",
    parameter int    SEED       = 1,
    parameter int    BANK_INDEX = 0
) (
    input  logic       CLK,
    input  logic       RD,
    input  logic       WR,
    input  logic       FIRST,
    input  logic [3:0] ROW,
    input  logic [3:0] WSEL,
    input  logic [3:0] DIN,
    output logic [3:0] DOUT,
    output logic       DONE,
    input  real        VDD,
    input  real        VWWL_LOW,
    input  real        VSS
);

  localparam int ROWS    = 16;
  localparam int COLUMNS = 16;
  localparam int CELLS   = ROWS * COLUMNS;
  localparam int RISE    = 0;
  localparam int FALL    = 1;

  // Supply range of the specification
  localparam real VDD_MIN        = 0.86;
  localparam real VDD_MAX        = 0.95;
  localparam real UNDERDRIVE     = 0.15;
  localparam real RAIL_TOLERANCE = 0.01;

  // ----------------------------------------------------------------------------
  // Corner parameters
  // ----------------------------------------------------------------------------
  // Timing in ns. A direction's misses are counted over its samples, and the
  // write times of the others follow a lognormal law (median, sigma of ln t).

  string corner_name;
  int    seed;

  real re_delay_ns;
  real wen_delay_ns;
  real t_short_ns;
  real full_pulse_ns;

  int  first_rise_samples;
  int  first_rise_misses;
  real first_rise_median_ns;
  real first_rise_sigma;
  int  first_fall_samples;
  int  first_fall_misses;
  real first_fall_median_ns;
  real first_fall_sigma;

  int  later_rise_samples;
  int  later_rise_misses;
  real later_rise_median_ns;
  real later_rise_sigma;
  int  later_fall_samples;
  int  later_fall_misses;
  real later_fall_median_ns;
  real later_fall_sigma;

  `include "sram256_corners.svh"

  // input window, ns after CLK rise
  real window_earliest_ns;
  real window_latest_ns;

  `include "sram256_window.svh"

  // ----------------------------------------------------------------------------
  // Cells
  // ----------------------------------------------------------------------------
  // Cell index is row * 16 + column. Each cell holds one draw a direction for
  // the first pulse and one for the later pulses; a miss never writes.

  logic stored         [CELLS];
  real  first_time_ns  [2][CELLS];
  bit   first_miss     [2][CELLS];
  real  later_time_ns  [2][CELLS];
  bit   later_miss     [2][CELLS];
  bit   is_weak        [CELLS];
  int   weak_pulses    [CELLS];
  int   pulses_seen    [CELLS];

  longint unsigned random_state;

  // ----------------------------------------------------------------------------
  // Random numbers
  // ----------------------------------------------------------------------------
  // splitmix64, so a seed gives the same cells in every simulator

  function automatic real uniform();
    longint unsigned mixed;
    random_state = random_state + 64'h9E37_79B9_7F4A_7C15;
    mixed = random_state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D0_49BB_1331_11EB;
    mixed = mixed ^ (mixed >> 31);
    return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // standard normal distribution function, Abramowitz and Stegun 26.2.17
  function automatic real normal_cdf(input real z);
    real k, density, tail;
    k = 1.0 / (1.0 + 0.2316419 * ((z < 0.0) ? -z : z));
    density = 0.3989422804014327 * $exp(-0.5 * z * z);
    tail = density * k * (0.319381530 + k * (-0.356563782 + k * (1.781477937
           + k * (-1.821255978 + k * 1.330274429))));
    return (z < 0.0) ? tail : 1.0 - tail;
  endfunction

  // inverse of the above, by bisection, to 1e-7 of z
  function automatic real normal_quantile(input real p);
    real low, high, middle;
    low = -9.0;
    high = 9.0;
    for (int step = 0; step < 60; step++) begin
      middle = 0.5 * (low + high);
      if (normal_cdf(middle) < p) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // lognormal write time below a limit; the samples that wrote all did so
  // within their pulse, so the fitted law is cut at the pulse width
  function automatic real write_time(input real median_ns, input real sigma, input real limit_ns);
    real u, top;
    u = uniform();
    if (sigma <= 0.0) return median_ns;
    top = normal_cdf($ln(limit_ns / median_ns) / sigma);
    return median_ns * $exp(sigma * normal_quantile(u * top));
  endfunction

  function automatic bit misses(input int count, input int samples);
    real u;
    u = uniform();
    return samples > 0 && u * real'(samples) < real'(count);
  endfunction

  task automatic draw_cells();
    random_state = longint'(seed);
    for (int index = 0; index < CELLS; index++) begin
      first_miss[RISE][index]    = misses(first_rise_misses, first_rise_samples);
      first_time_ns[RISE][index] = write_time(first_rise_median_ns, first_rise_sigma, t_short_ns);
      later_miss[RISE][index]    = misses(later_rise_misses, later_rise_samples);
      later_time_ns[RISE][index] = write_time(later_rise_median_ns, later_rise_sigma, full_pulse_ns);
      first_miss[FALL][index]    = misses(first_fall_misses, first_fall_samples);
      first_time_ns[FALL][index] = write_time(first_fall_median_ns, first_fall_sigma, t_short_ns);
      later_miss[FALL][index]    = misses(later_fall_misses, later_fall_samples);
      later_time_ns[FALL][index] = write_time(later_fall_median_ns, later_fall_sigma, full_pulse_ns);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Plusargs
  // ----------------------------------------------------------------------------

  task automatic real_plusarg(input string name, inout real value);
    real given;
    if ($value$plusargs({name, "=%f"}, given)) value = given;
  endtask

  task automatic int_plusarg(input string name, inout int value);
    int given;
    if ($value$plusargs({name, "=%d"}, given)) value = given;
  endtask

  task automatic read_plusargs();
    real_plusarg("re_delay_ns", re_delay_ns);
    real_plusarg("wen_delay_ns", wen_delay_ns);
    real_plusarg("t_short_ns", t_short_ns);
    real_plusarg("full_pulse_ns", full_pulse_ns);
    int_plusarg("first_rise_samples", first_rise_samples);
    int_plusarg("first_rise_misses", first_rise_misses);
    real_plusarg("first_rise_median_ns", first_rise_median_ns);
    real_plusarg("first_rise_sigma", first_rise_sigma);
    int_plusarg("first_fall_samples", first_fall_samples);
    int_plusarg("first_fall_misses", first_fall_misses);
    real_plusarg("first_fall_median_ns", first_fall_median_ns);
    real_plusarg("first_fall_sigma", first_fall_sigma);
    int_plusarg("later_rise_samples", later_rise_samples);
    int_plusarg("later_rise_misses", later_rise_misses);
    real_plusarg("later_rise_median_ns", later_rise_median_ns);
    real_plusarg("later_rise_sigma", later_rise_sigma);
    int_plusarg("later_fall_samples", later_fall_samples);
    int_plusarg("later_fall_misses", later_fall_misses);
    real_plusarg("later_fall_median_ns", later_fall_median_ns);
    real_plusarg("later_fall_sigma", later_fall_sigma);
  endtask

  initial begin
    bit found;
    corner_name = CORNER;
    seed = SEED;
    void'($value$plusargs("corner=%s", corner_name));
    void'($value$plusargs("seed=%d", seed));
    // The macros of a bank share the run's seed, so each one XORs it with its
    // index times an odd constant to draw cells of its own (DR-26). Index 0
    // keeps the run's seed, and with it the single macro's cells.
    seed = seed ^ int'(BANK_INDEX * 32'h9E37_79B1);
    $display("sram256_model: corner %0s, bank index %0d, seed %0d", corner_name, BANK_INDEX, seed);
    load_corner(corner_name, found);
    if (!found) $fatal(1, "sram256_model: no corner '%s' in the table", corner_name);
    load_window(corner_name, found);
    if (!found) $fatal(1, "sram256_model: no input window for corner '%s'", corner_name);
    read_plusargs();
    draw_cells();
  end

  // ----------------------------------------------------------------------------
  // Testbench access
  // ----------------------------------------------------------------------------

  function automatic logic [7:0] cell_at(input int row, input int column);
    return 8'(row * COLUMNS + column);
  endfunction

  // pulses 1 to 4: the cell writes on exactly that pulse of a write, either
  // way; 0: it never writes
  task automatic weaken(input int row, input int column, input int pulses);
    if (row < 0 || row >= ROWS || column < 0 || column >= COLUMNS || pulses < 0 || pulses > 4)
      $fatal(1, "sram256_model: weaken(%0d, %0d, %0d) is out of range", row, column, pulses);
    is_weak[cell_at(row, column)] = 1'b1;
    weak_pulses[cell_at(row, column)] = pulses;
  endtask

  task automatic restore(input int row, input int column);
    is_weak[cell_at(row, column)] = 1'b0;
  endtask

  task automatic fill(input logic value);
    for (int index = 0; index < CELLS; index++) stored[index] = value;
  endtask

  function automatic logic peek(input int row, input int column);
    return stored[cell_at(row, column)];
  endfunction

  task automatic poke(input int row, input int column, input logic value);
    stored[cell_at(row, column)] = value;
  endtask

  // first-pulse result that a cell would give, for a bench's share count
  function automatic bit writes_first(input int row, input int column, input bit to_one);
    logic [7:0] index;
    bit direction;
    index = cell_at(row, column);
    direction = to_one ? 1'(RISE) : 1'(FALL);
    if (is_weak[index]) return weak_pulses[index] == 1;
    return !first_miss[direction][index] && first_time_ns[direction][index] <= t_short_ns;
  endfunction

  function automatic real first_write_ns(input int row, input int column, input bit to_one);
    return first_time_ns[to_one ? RISE : FALL][cell_at(row, column)];
  endfunction

  // ----------------------------------------------------------------------------
  // Input and supply checks
  // ----------------------------------------------------------------------------

  logic supply_good;
  assign supply_good = VDD >= VDD_MIN && VDD <= VDD_MAX
                    && VWWL_LOW >= VDD - UNDERDRIVE - RAIL_TOLERANCE
                    && VWWL_LOW <= VDD - UNDERDRIVE + RAIL_TOLERANCE
                    && VSS >= -RAIL_TOLERANCE && VSS <= RAIL_TOLERANCE;

  // Icarus 13 gives $isunknown({1'b1, 1'b1, 1'b1}) as true, so unknown bits
  // are found by reduction instead
  function automatic bit one_hot(input logic [3:0] select);
    return (^select) !== 1'bx && $onehot(select);
  endfunction

  // a supply out of range makes the outputs unknown at once, and loses
  // what the latches held
  logic [3:0] dout_latch;
  logic       done_latch;
  assign DOUT = supply_good ? dout_latch : 4'bx;
  assign DONE = supply_good ? done_latch : 1'bx;

  always @(VDD or VWWL_LOW or VSS) begin
    if (!supply_good) begin
      dout_latch = 4'bx;
      done_latch = 1'bx;
    end
  end

  // ----------------------------------------------------------------------------
  // Read phase
  // ----------------------------------------------------------------------------
  // Inputs are taken at RE rise. The output latches are open while RE is
  // high, so DOUT and DONE are unknown until they close at CLK fall.

  logic        read_taken;
  logic        write_taken;
  logic        first_taken;
  logic [3:0]  row_taken;
  logic [3:0]  select_taken;
  logic [3:0]  data_taken;
  logic        inputs_bad;
  logic [15:0] read_data;
  real         last_rise_ns;

  initial begin
    dout_latch = 4'bx;
    done_latch = 1'bx;
    read_taken = 1'b0;
    write_taken = 1'b0;
    first_taken = 1'b0;
    row_taken = 4'd0;
    select_taken = 4'd0;
    data_taken = 4'd0;
    inputs_bad = 1'b0;
    read_data = 16'bx;
    last_rise_ns = 0.0;
  end

  always @(posedge CLK) begin
    last_rise_ns = $realtime;
    #(re_delay_ns);
    read_taken   = RD;
    write_taken  = WR;
    first_taken  = FIRST;
    row_taken    = ROW;
    select_taken = WSEL;
    data_taken   = DIN;
    inputs_bad   = (^{RD, WR, FIRST, ROW, DIN}) === 1'bx || !supply_good
                   || ((RD !== 1'b0 || WR !== 1'b0) && !one_hot(WSEL));
    if (RD !== 1'b0) begin
      for (int column = 0; column < COLUMNS; column++)
        read_data[column] = (^ROW) === 1'bx ? 1'bx : stored[ROW * COLUMNS + column];
      dout_latch = 4'bx;
      done_latch = 1'bx;
    end
  end

  // ----------------------------------------------------------------------------
  // Output latches and write phase
  // ----------------------------------------------------------------------------
  // The latches close at CLK fall. WWL rises a WEN delay later when WR is
  // taken and FIRST is taken or DONE is low. The first pulse, at VWWL_LOW,
  // lasts t_short or ends at CLK rise; a later one, at VDD, lasts to CLK
  // rise. Each column gets DIN if selected and its own read-out if not.

  function automatic logic [3:0] selected_word();
    logic [3:0] word;
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      word[bit_index] = 1'bx;
      for (int word_index = 0; word_index < 4; word_index++)
        if (select_taken[word_index]) word[bit_index] = read_data[4 * bit_index + word_index];
    end
    return word;
  endfunction

  function automatic logic column_data(input int column);
    return select_taken[column % 4] ? data_taken[column / 4] : read_data[column];
  endfunction

  function automatic logic pulse_result(input logic [7:0] index, input logic target,
                                        input bit first_form, input real width_ns);
    bit direction;
    if (target === 1'bx || !supply_good) return 1'bx;
    if (stored[index] === target) return target;
    if (first_form) pulses_seen[index] = 1;
    else pulses_seen[index] = pulses_seen[index] + 1;
    if (is_weak[index])
      return (weak_pulses[index] > 0 && pulses_seen[index] >= weak_pulses[index]) ? target : stored[index];
    direction = target ? 1'(RISE) : 1'(FALL);
    if (first_form) begin
      if (!first_miss[direction][index] && first_time_ns[direction][index] <= width_ns) return target;
    end else begin
      if (!later_miss[direction][index] && later_time_ns[direction][index] <= width_ns) return target;
    end
    return stored[index];
  endfunction

  // The latches close and the write decision is taken on the same edge, in
  // one process, so the decision sees the DONE of this cycle.
  always @(negedge CLK) begin : write_phase
    real start_ns;
    real width_ns;
    bit  first_form;

    if (read_taken !== 1'b0) begin
      if (inputs_bad) begin
        dout_latch = 4'bx;
        done_latch = 1'bx;
      end else begin
        dout_latch = selected_word();
        done_latch = (dout_latch === data_taken);
        if ((^dout_latch) === 1'bx) done_latch = 1'bx;
      end
    end

    if (write_taken !== 1'b0 && (first_taken !== 1'b0 || done_latch !== 1'b1)) begin
      first_form = first_taken !== 1'b0;
      #(wen_delay_ns);
      start_ns = $realtime;
      if (first_form) begin
        #(t_short_ns);
        width_ns = (last_rise_ns > start_ns) ? last_rise_ns - start_ns : t_short_ns;
      end else begin
        @(posedge CLK);
        width_ns = $realtime - start_ns;
      end

      if (inputs_bad || write_taken === 1'bx || first_taken === 1'bx) begin
        for (int index = 0; index < CELLS; index++)
          if ((^row_taken) === 1'bx || index / COLUMNS == int'(row_taken)) stored[index] = 1'bx;
      end else begin
        for (int column = 0; column < COLUMNS; column++)
          stored[{row_taken, 4'(column)}] =
              pulse_result({row_taken, 4'(column)}, column_data(column), first_form, width_ns);
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Misuse warnings
  // ----------------------------------------------------------------------------
  // A warning prints one line and counts in its kind and in the total. The
  // checks only watch, so the model's behaviour is the same with or without
  // them.

  // half the 1 ps step, for the rounding of $realtime
  localparam real WINDOW_TOLERANCE_NS = 0.0005;

  int window_warnings;
  int write_without_read_warnings;
  int supply_warnings;
  int select_warnings;
  int warnings;

  string path;

  initial path = $sformatf("%m");

  task automatic warn(input string what);
    warnings++;
    $display("sram256_model warning: %.3f ns %s: %s", $realtime, path, what);
  endtask

  // Input window

  bit  clock_started;
  real window_rise_ns;

  always @(posedge CLK) begin
    clock_started = 1'b1;
    window_rise_ns = $realtime;
  end

  // Edges before the first CLK rise belong to no cycle and are not checked.
  task automatic check_window(input string name);
    real after_ns;
    if (!clock_started) return;
    after_ns = $realtime - window_rise_ns;
    if (after_ns < window_earliest_ns - WINDOW_TOLERANCE_NS
        || after_ns > window_latest_ns + WINDOW_TOLERANCE_NS) begin
      window_warnings++;
      warn($sformatf("%s changed %.3f ns after the CLK rise at %.3f ns, outside the input window of %.3f to %.3f ns at %s",
                     name, after_ns, window_rise_ns, window_earliest_ns, window_latest_ns, corner_name));
    end
  endtask

  always @(ROW)   check_window("ROW");
  always @(WSEL)  check_window("WSEL");
  always @(DIN)   check_window("DIN");
  always @(RD)    check_window("RD");
  always @(WR)    check_window("WR");
  always @(FIRST) check_window("FIRST");

  // Inputs at RE rise

  always @(posedge CLK) begin : cycle_check
    real rise_ns;
    rise_ns = $realtime;
    #(re_delay_ns);
    if (WR === 1'b1 && RD !== 1'b1) begin
      write_without_read_warnings++;
      warn($sformatf("WR high with RD %b in the cycle of the CLK rise at %.3f ns, so the half-selected cells are written with a stale read-out",
                     RD, rise_ns));
    end
    if ((RD === 1'b1 || WR === 1'b1) && !one_hot(WSEL)) begin
      select_warnings++;
      warn($sformatf("WSEL %b is not one-hot with RD %b and WR %b in the cycle of the CLK rise at %.3f ns",
                     WSEL, RD, WR, rise_ns));
    end
  end

  // Supplies
  // A real input cannot be X or Z. Left unconnected it reads 0.0 in Icarus
  // and Verilator, so an open VDD or VWWL_LOW is reported as 0 V and an open
  // VSS passes. A supply is judged once its time step has settled, and a
  // warning is given only when its state changes, so a bench that sets VDD
  // and then VWWL_LOW in one step gets no false warning.

  localparam int GOOD    = 0;
  localparam int ZERO    = 1;
  localparam int UNKNOWN = 2;
  localparam int OUTSIDE = 3;

  bit supply_start;
  bit supply_settled;
  int vdd_state;
  int vwwl_low_state;
  int vss_state;

  function automatic int rail_state(input real value, input real low, input real high);
    if (value != value) return UNKNOWN;
    if (value >= low && value <= high) return GOOD;
    if (value == 0.0) return ZERO;
    return OUTSIDE;
  endfunction

  function automatic string rail_text(input string name, input real value, input int state,
                                      input string range);
    case (state)
      ZERO:    return $sformatf("%s is 0 V (unconnected or off), expected %s", name, range);
      UNKNOWN: return $sformatf("%s is not a number, expected %s", name, range);
      OUTSIDE: return $sformatf("%s is %.4f V, expected %s", name, value, range);
      default: return "";
    endcase
  endfunction

  task automatic check_supplies();
    int    vdd_now;
    int    vwwl_low_now;
    int    vss_now;
    string what;

    vdd_now      = rail_state(VDD, VDD_MIN, VDD_MAX);
    vwwl_low_now = rail_state(VWWL_LOW, VDD - UNDERDRIVE - RAIL_TOLERANCE, VDD - UNDERDRIVE + RAIL_TOLERANCE);
    vss_now      = rail_state(VSS, -RAIL_TOLERANCE, RAIL_TOLERANCE);

    // VWWL_LOW is not judged against a VDD that is not a number
    if (vdd_now == UNKNOWN && vwwl_low_now == OUTSIDE) vwwl_low_now = GOOD;

    if (vdd_now == vdd_state && vwwl_low_now == vwwl_low_state && vss_now == vss_state) return;
    vdd_state      = vdd_now;
    vwwl_low_state = vwwl_low_now;
    vss_state      = vss_now;
    if (vdd_now == GOOD && vwwl_low_now == GOOD && vss_now == GOOD) return;

    what = "";
    if (vdd_now != GOOD)
      what = {what, rail_text("VDD", VDD, vdd_now, $sformatf("%.2f to %.2f V", VDD_MIN, VDD_MAX)), "; "};
    if (vwwl_low_now != GOOD)
      what = {what, rail_text("VWWL_LOW", VWWL_LOW, vwwl_low_now,
                              $sformatf("VDD - %.2f V within %.2f V", UNDERDRIVE, RAIL_TOLERANCE)), "; "};
    if (vss_now != GOOD)
      what = {what, rail_text("VSS", VSS, vss_now, $sformatf("0 V within %.2f V", RAIL_TOLERANCE)), "; "};
    supply_warnings++;
    warn({what, "DOUT and DONE are unknown"});
  endtask

  initial #0 supply_start = 1'b1;

  // The toggle takes effect in the nonblocking region, after every blocking
  // change of the supplies in this time step.
  always begin
    @(VDD or VWWL_LOW or VSS or supply_start);
    supply_settled <= !supply_settled;
    @(supply_settled);
    check_supplies();
  end

endmodule

/* verilator lint_on ZERODLY */
/* verilator lint_on BLKSEQ */
