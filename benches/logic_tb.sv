`timescale 1ns/1ps

module logic_tb;

  localparam real PERIOD_NS = 20.0;
  localparam real REFERENCE_HZ = 50.0e6;
  localparam real WINDOW_LOW = 0.35;
  localparam real WINDOW_HIGH = 0.85;
  localparam real COLD_START_LIMIT_NS = 20000.0;
  localparam real LOCK_WINDOW_NS = 32 * PERIOD_NS;

  // fine sweep of the ring's speed, 1.00 % in 0.04 % steps, at fcal delays 0, 3 and 6 ns
  localparam real FINE_SWEEP_HALF_SPAN = 0.0050;
  localparam real FINE_SWEEP_STEP = 0.0004;
  localparam int  FINE_SWEEP_PHASES = 3;
  localparam real FINE_SWEEP_PHASE_NS = 3.0;

  localparam logic [7:0] ADDR_RATIO = 8'h00;
  localparam logic [7:0] ADDR_CONTROL = 8'h04;
  localparam logic [7:0] ADDR_STATUS = 8'h08;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        pd, byp, pfd_en, preset, lock, cal_error;
  logic [1:0]  preset_sel;
  logic [3:0]  band, icp, p;

  logic        fvco, fdiv, fcal;
  real         vctrl;
  real         fvco_scale = 1.0;
  logic        bias_dead = 1'b0;
  logic        loop_open = 1'b0;
  logic        model_en;

  // fcal reaches the logic through an adjustable delay, which steps the divider's phase
  real         fcal_delay_ns = 0.0;
  logic        fcal_delayed = 1'b0;
  logic        fcal_logic;

  always #(PERIOD_NS / 2) clk = ~clk;

  always @(fcal) fcal_delayed <= #(fcal_delay_ns) fcal;
  assign fcal_logic = fcal_delay_ns > 0.0 ? fcal_delayed : fcal;

  // the bench opens the loop at the detector's enable so that a forced offset persists
  assign model_en = pfd_en && !loop_open;

  pll_ctrl dut (
    .clk(clk), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .fcal(fcal_logic), .fdiv(fdiv),
    .pd(pd), .byp(byp), .pfd_en(pfd_en), .preset(preset), .preset_sel(preset_sel),
    .band(band), .icp(icp), .p(p), .lock(lock), .cal_error(cal_error)
  );

  pll_analog model (
    .ref_clk(clk), .pd(pd), .byp(byp), .band(band), .icp(icp), .p(p),
    .en(model_en), .preset(preset), .psel(preset_sel),
    .fvco(fvco), .fdiv(fdiv), .fcal(fcal), .vctrl(vctrl),
    .fvco_scale(fvco_scale), .bias_dead(bias_dead)
  );

  // edge tallies for frequency measurements

  longint fvco_edges = 0;
  real    fvco_last = 0.0;
  longint fcal_edges = 0;
  real    fcal_last = 0.0;

  always @(posedge fvco) begin
    fvco_edges = fvco_edges + 1;
    fvco_last = $realtime;
  end

  always @(posedge fcal) begin
    fcal_edges = fcal_edges + 1;
    fcal_last = $realtime;
  end

  // timing of pd and byp

  real pd_fall = -1.0;
  real byp_fall = -1.0;

  always @(negedge pd) pd_fall = $realtime;
  always @(negedge byp) byp_fall = $realtime;

  int presets = 0;
  always @(posedge preset) presets++;

  // check bookkeeping

  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) failures++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // APB access, driven on the falling edge away from the logic's sampling edge

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output logic error);
    @(negedge clk);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    #1;
    error = pslverr;
    @(negedge clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge clk);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = address;
    @(negedge clk);
    penable = 1'b1;
    #1;
    data = prdata;
    @(negedge clk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic write(input logic [7:0] address, input logic [31:0] data);
    logic error;
    apb_write(address, data, error);
  endtask

  // waiting and measuring

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_for_lock(input real timeout_ns, output real seen);
    real start;
    start = $realtime;
    seen = -1.0;
    while (!lock && $realtime - start < timeout_ns) @(posedge clk);
    if (lock) seen = $realtime;
  endtask

  task automatic wait_for_unlock(input real timeout_ns, output real seen);
    real start;
    start = $realtime;
    seen = -1.0;
    while (lock && $realtime - start < timeout_ns) @(posedge clk);
    if (!lock) seen = $realtime;
  endtask

  task automatic wait_for_error(input real timeout_ns, output real seen);
    real start;
    start = $realtime;
    seen = -1.0;
    while (!cal_error && $realtime - start < timeout_ns) @(posedge clk);
    if (cal_error) seen = $realtime;
  endtask

  task automatic measure_fvco(input real span_ns, output real hz);
    longint edges_start;
    real time_start;
    edges_start = fvco_edges;
    time_start = fvco_last;
    #(span_ns);
    if (fvco_edges - edges_start < 2) hz = 0.0;
    else hz = (fvco_edges - edges_start) / ((fvco_last - time_start) * 1.0e-9);
  endtask

  task automatic mean_vctrl(input real span_ns, output real volts);
    real sum;
    int samples;
    sum = 0.0;
    samples = 0;
    repeat (int'(span_ns)) begin
      #1;
      sum += vctrl;
      samples++;
    end
    volts = sum / samples;
  endtask

  // band table of the parameter file, for the band nearest to each target

  real table_hz [0:79];
  real middle_tap = -1.0;
  int  search_band = -1;

  task automatic read_table(input string path);
    int source, band_index, millivolts;
    bit found;
    real value;
    string line, name;
    for (int index = 0; index < 80; index++) table_hz[index] = -1.0;
    source = $fopen(path, "r");
    if (source == 0) begin
      $display("ERROR cannot read %s", path);
      $fatal(1);
    end
    while ($fgets(line, source) > 0) begin
      table_entry(line, found, band_index, millivolts, value);
      if (found && (millivolts - 350) % 125 == 0 && millivolts >= 350 && millivolts <= 850)
        table_hz[band_index * 5 + (millivolts - 350) / 125] = value;
      if ($sscanf(line, "%s = %f", name, value) == 2 && name == "preset_v1") middle_tap = value;
    end
    $fclose(source);
    for (int index = 0; index < 80; index++) if (table_hz[index] < 0.0) begin
      $display("ERROR %s lacks a band table entry (band %0d)", path, index / 5);
      $fatal(1);
    end
    if (middle_tap < 0.0) begin
      $display("ERROR %s has no preset_v1", path);
      $fatal(1);
    end
  endtask

  // piecewise linear between the table's points, the end pieces extended
  function automatic real band_hz(input int band_index, input real volts);
    int piece;
    real low;
    piece = int'($floor((volts - 0.35) / 0.125));
    if (piece < 0) piece = 0;
    if (piece > 3) piece = 3;
    low = 0.35 + 0.125 * piece;
    return table_hz[band_index * 5 + piece]
           + (table_hz[band_index * 5 + piece + 1] - table_hz[band_index * 5 + piece]) * (volts - low) / 0.125;
  endfunction

  function automatic real band_distance(input int band_index, input int ratio);
    real ratio_to_target;
    ratio_to_target = band_hz(band_index, middle_tap) * fvco_scale / (ratio * REFERENCE_HZ);
    return ratio_to_target > 1.0 ? $ln(ratio_to_target) : -$ln(ratio_to_target);
  endfunction

  function automatic int nearest_band(input int ratio);
    int best;
    best = 0;
    for (int index = 1; index < 16; index++)
      if (band_distance(index, ratio) < band_distance(best, ratio)) best = index;
    return best;
  endfunction

  // the search's band may miss the nearest by the count's resolution of one in 4N and by
  // half a percent for the bank's ratio, which the logic takes as one value for every band
  function automatic bit search_right(input int ratio);
    return search_band >= 0
           && band_distance(search_band, ratio) <= band_distance(nearest_band(ratio), ratio) + 1.0 / (4 * ratio) + 0.005;
  endfunction

  // the band during the first count at tap 0 is the search's result
  always @(posedge clk)
    if (search_band < 0 && preset && preset_sel == 2'd0 && !pd) search_band = int'(band);

  // cold start

  task automatic restart(input int ratio, input bit auto_relock, output real enabled);
    @(negedge clk);
    rst_n = 1'b0;
    loop_open = 1'b0;
    cycles(4);
    @(negedge clk);
    rst_n = 1'b1;
    cycles(2);
    write(ADDR_RATIO, 32'(ratio));
    write(ADDR_CONTROL, auto_relock ? 32'd3 : 32'd1);
    enabled = $realtime;
  endtask

  real   longest_lock_ns = -1.0;
  int    stepped_starts = 0;  // starts from restart to lock whose band check stepped a band
  string longest_lock_case = "";

  task automatic cold_start(input int ratio, input real timeout_ns,
                            output real lock_ns, output real volts, output real hz);
    start_to_lock(ratio, timeout_ns, 2000.0, 1000.0, lock_ns, volts, hz);
  endtask

  // vctrl and then fvco are each taken over a span that begins some time after lock
  task automatic start_to_lock(input int ratio, input real timeout_ns, input real after_ns, input real span_ns,
                               output real lock_ns, output real volts, output real hz);
    real enabled, seen;
    search_band = -1;
    restart(ratio, 1'b0, enabled);
    wait_for_lock(timeout_ns, seen);
    lock_ns = seen < 0.0 ? -1.0 : seen - enabled;
    if (dut.band_stepped) stepped_starts++;
    if (lock_ns > longest_lock_ns) begin
      longest_lock_ns = lock_ns;
      longest_lock_case = $sformatf("N %0d scale %.4f fcal delay %.1f ns band %0d", ratio, fvco_scale,
                                    fcal_delay_ns, band);
    end
    volts = 0.0;
    hz = 0.0;
    if (seen >= 0.0) begin
      #(after_ns);
      mean_vctrl(span_ns, volts);
      measure_fvco(span_ns, hz);
    end
  endtask

  function automatic bit frequency_right(input real hz, input int ratio);
    return hz > 0.0 && (hz / (ratio * REFERENCE_HZ) - 1.0) < 1.0e-3
                    && (hz / (ratio * REFERENCE_HZ) - 1.0) > -1.0e-3;
  endfunction

  task automatic case_cold_start(input string corner, input int ratio);
    real lock_ns, volts, hz;
    string detail;
    cold_start(ratio, 2 * COLD_START_LIMIT_NS, lock_ns, volts, hz);
    detail = $sformatf("%s N %0d lock after %.2f us, search band %0d (nearest %0d), band %0d, icp %0d, vctrl %.3f V, fvco %.4f MHz, cal_error %0d",
                       corner, ratio, lock_ns / 1000.0, search_band, nearest_band(ratio), band, icp, volts,
                       hz / 1.0e6, cal_error);
    check($sformatf("cold_start_%s_%0d", corner, ratio),
          lock_ns > 0.0 && lock_ns <= COLD_START_LIMIT_NS && !cal_error && search_right(ratio)
          && volts >= WINDOW_LOW && volts <= WINDOW_HIGH && frequency_right(hz, ratio), detail);
  endtask

  // targets stepped across a band through the oscillator's scale

  task automatic case_band_sweep(input string corner, input int ratio, input int steps, input real step);
    real lock_ns, volts, hz;
    for (int index = 0; index < steps; index++) begin
      fvco_scale = 1.0 - index * step;
      cold_start(ratio, 2 * COLD_START_LIMIT_NS, lock_ns, volts, hz);
      check($sformatf("R1_%s_%0d_scale_%.3f", corner, ratio, fvco_scale),
            lock_ns > 0.0 && !cal_error && search_right(ratio) && volts >= WINDOW_LOW && volts <= WINDOW_HIGH
            && frequency_right(hz, ratio),
            $sformatf("%s N %0d scale %.3f search band %0d (%.1f %% from the target, nearest %0d at %.1f %%), band %0d, lock after %.2f us, vctrl %.3f V",
                      corner, ratio, fvco_scale, search_band, 100.0 * band_distance(search_band, ratio),
                      nearest_band(ratio), 100.0 * band_distance(nearest_band(ratio), ratio), band,
                      lock_ns / 1000.0, volts));
    end
    fvco_scale = 1.0;
  endtask

  // ring speeds in fine steps across a band threshold, where a trial's count sits within one
  // of its threshold and the check may step a band. The threshold is that between
  // faster_band and the next band, or for a negative faster_band the one nearest the nominal
  // ring.

  function automatic real threshold_scale(input int ratio, input int faster_band);
    real best, scale;
    best = 0.0;
    for (int index = 0; index < 15; index++) begin
      scale = ratio * REFERENCE_HZ / $sqrt(band_hz(index, middle_tap) * band_hz(index + 1, middle_tap));
      if (index == faster_band) return scale;
      if (best == 0.0 || (scale > 1.0 ? scale : 1.0 / scale) < (best > 1.0 ? best : 1.0 / best)) best = scale;
    end
    return best;
  endfunction

  // must_step: the sweep fails when none of its starts steps a band (F27)
  task automatic case_fine_sweep(input string corner, input int ratio, input real delay_ns, input int faster_band,
                                 input bit must_step);
    real centre, lock_ns, volts, hz, longest, longest_scale;
    int missed, steps, stepped;
    string misses, stepped_scales, required;
    centre = threshold_scale(ratio, faster_band);
    required = "";
    if (must_step) required = " (at least one required)";
    steps = int'(2.0 * FINE_SWEEP_HALF_SPAN / FINE_SWEEP_STEP) + 1;
    fcal_delay_ns = delay_ns;
    longest = -1.0;
    longest_scale = 0.0;
    missed = 0;
    stepped = 0;
    misses = "";
    stepped_scales = "";
    for (int index = 0; index < steps; index++) begin
      fvco_scale = centre * (1.0 - FINE_SWEEP_HALF_SPAN + index * FINE_SWEEP_STEP);
      start_to_lock(ratio, 2 * COLD_START_LIMIT_NS, 1000.0, 500.0, lock_ns, volts, hz);
      if (dut.band_stepped) begin
        stepped++;
        stepped_scales = {stepped_scales, $sformatf(" %.4f", fvco_scale)};
      end
      if (lock_ns > longest) begin
        longest = lock_ns;
        longest_scale = fvco_scale;
      end
      if (!(lock_ns > 0.0 && lock_ns <= COLD_START_LIMIT_NS && !cal_error && search_right(ratio)
            && volts >= WINDOW_LOW && volts <= WINDOW_HIGH && frequency_right(hz, ratio))) begin
        missed++;
        misses = {misses, $sformatf(" [scale %.4f search band %0d band %0d lock %.2f us vctrl %.3f V cal_error %0d]",
                                    fvco_scale, search_band, band, lock_ns / 1000.0, volts, cal_error)};
      end
    end
    if (stepped > 0) stepped_scales = {" at scale", stepped_scales};
    check($sformatf("F14_%s_%0d_phase_%.1fns", corner, ratio, delay_ns),
          missed == 0 && longest > 0.0 && (!must_step || stepped > 0),
          $sformatf("%s N %0d fcal delay %.1f ns, %0d ring scales %.4f to %.4f, longest lock %.2f us at scale %.4f, %0d stepped%s%s, %0d missed%s",
                    corner, ratio, delay_ns, steps, centre * (1.0 - FINE_SWEEP_HALF_SPAN),
                    centre * (1.0 + FINE_SWEEP_HALF_SPAN), longest / 1000.0, longest_scale, stepped,
                    stepped_scales, required, missed, misses));
    fvco_scale = 1.0;
    fcal_delay_ns = 0.0;
  endtask

  // steps_after_first: every sweep but the one at 0 ns must step a band
  task automatic fine_sweeps(input string corner, input int ratio, input int faster_band,
                             input bit steps_after_first);
    for (int phase = 0; phase < FINE_SWEEP_PHASES; phase++)
      case_fine_sweep(corner, ratio, phase * FINE_SWEEP_PHASE_NS, faster_band, steps_after_first && phase > 0);
  endtask

  // trim against the ideal code from the measured fvco/8 at the two taps

  task automatic tap_frequency(input logic [1:0] tap, output real hz, output real volts);
    longint edges_start;
    real time_start, sum;
    int samples;
    while (!(preset && preset_sel == tap && !pd)) @(posedge clk);
    cycles(8);
    edges_start = fcal_edges;
    time_start = fcal_last;
    sum = 0.0;
    samples = 0;
    while (preset && preset_sel == tap) begin
      @(posedge clk);
      sum += vctrl;
      samples++;
    end
    hz = (fcal_edges - edges_start) / ((fcal_last - time_start) * 1.0e-9);
    volts = sum / samples;
  endtask

  task automatic case_trim(input string corner, input int ratio, input real delay_ns);
    real enabled, seen, low_hz, high_hz, low_volts, high_volts, counts, ideal_n;
    int ideal_code, tap_band;
    fcal_delay_ns = delay_ns;
    restart(ratio, 1'b0, enabled);
    tap_frequency(2'd0, low_hz, low_volts);
    tap_band = int'(band);
    tap_frequency(2'd2, high_hz, high_volts);
    wait_for_lock(2 * COLD_START_LIMIT_NS, seen);

    // after a band step the ideal code is that of the final band at the same tap voltages
    if (int'(band) != tap_band) begin
      low_hz = fvco_scale * band_hz(int'(band), low_volts) / 8.0;
      high_hz = fvco_scale * band_hz(int'(band), high_volts) / 8.0;
    end
    counts = (high_hz - low_hz) * 128 * PERIOD_NS * 1.0e-9;
    ideal_n = real'(dut.TRIM_GAIN) / real'(2 ** dut.TRIM_FRACTION_BITS) * ratio / counts;
    ideal_code = int'(ideal_n) - 8;
    if (ideal_code < 0) ideal_code = 0;
    if (ideal_code > 15) ideal_code = 15;
    check($sformatf("R3_%s_%0d_phase_%.1fns", corner, ratio, delay_ns),
          seen > 0.0 && !cal_error && (int'(icp) - ideal_code) <= 1 && (ideal_code - int'(icp)) <= 1,
          $sformatf("%s N %0d fcal delay %.1f ns band %0d (counted on %0d) counts %0d %0d (exact %.2f) Kvco %.0f MHz/V icp %0d ideal %0d (n %.2f) lock %0d",
                    corner, ratio, delay_ns, band, tap_band, dut.count_low, dut.count_high, counts,
                    8.0 * (high_hz - low_hz) / (high_volts - low_volts) / 1.0e6,
                    icp, ideal_code, ideal_n, lock));
    fcal_delay_ns = 0.0;
  endtask

  // a search band whose check window misses the target, in the direction given by toward
  // (-1 for the faster band), so that the check steps once

  function automatic int band_halves(input int band_index);
    return int'(dut.BAND_C0_HALVES) + 2 * band_index;
  endfunction

  // round(G N halves(final) / (span halves(measured))) - 8, clamped to the 4-bit code
  function automatic int trim_code(input int ratio, input int span, input int measured, input int final_band);
    longint divisor, quotient;
    if (span <= 0) return -1;
    divisor = longint'(span) * band_halves(measured) * (longint'(1) << dut.TRIM_FRACTION_BITS);
    quotient = (2 * longint'(dut.TRIM_GAIN) * ratio * band_halves(final_band) + divisor) / (2 * divisor);
    if (quotient < 8) return 0;
    if (quotient > 23) return 15;
    return int'(quotient) - 8;
  endfunction

  // the check's step from its counts: -1 to the faster band, 1 to the slower, 0 when the
  // window extended by an eighth of its span holds the target
  function automatic int check_step(input int count_low, input int count_high, input int target);
    int span;
    span = count_high - count_low;
    return target > count_high + span / 8 ? -1 : target < count_low - span / 8 ? 1 : 0;
  endfunction

  // from_band: the band that the search must pick, so that the step leaves that band
  task automatic case_band_step(input string corner, input int ratio, input int toward, input int from_band);
    real lock_ns, volts, hz;
    int count_low, count_high, span, target, step, expected_band, expected_icp;
    logic [31:0] status;
    cold_start(ratio, 2 * COLD_START_LIMIT_NS, lock_ns, volts, hz);
    apb_read(ADDR_STATUS, status);

    // the window of the search's band, from the counts that the logic holds
    count_low = int'(dut.count_low);
    count_high = int'(dut.count_high);
    span = count_high - count_low;
    target = 16 * ratio;
    step = check_step(count_low, count_high, target);
    expected_band = search_band + step;
    expected_icp = trim_code(ratio, span, search_band, expected_band);

    check($sformatf("F19_%s_%0d_step_%0d_to_%0d", corner, ratio, from_band, from_band + toward),
          search_band == from_band && step == toward && status[3] && int'(band) == expected_band && int'(icp) == expected_icp
          && lock_ns > 0.0 && lock_ns <= COLD_START_LIMIT_NS && !cal_error
          && volts >= WINDOW_LOW && volts <= WINDOW_HIGH && frequency_right(hz, ratio),
          $sformatf("%s N %0d counts %0d %0d span %0d window %0d to %0d target %0d, search band %0d, band %0d (expected %0d), stepped %0d, icp %0d (expected %0d), lock after %.2f us, vctrl %.3f V, fvco %.4f MHz, cal_error %0d",
                    corner, ratio, count_low, count_high, span, count_low - span / 8, count_high + span / 8,
                    target, search_band, band, expected_band, status[3], icp, expected_icp, lock_ns / 1000.0,
                    volts, hz / 1.0e6, cal_error));
  endtask

  // a step whose band's scaled counts still miss the target: STEP goes to FAULT, and the
  // loop is never closed (F26)

  task automatic case_step_misses(input string corner, input int ratio);
    real enabled, seen, lock_seen;
    int count_low, count_high, span, target, step;
    bit closed;
    logic [31:0] status;
    search_band = -1;
    restart(ratio, 1'b0, enabled);
    closed = 1'b0;
    while (!cal_error && $realtime - enabled < 2 * COLD_START_LIMIT_NS) begin
      @(posedge clk);
      closed |= pfd_en;
    end
    seen = cal_error ? $realtime : -1.0;
    wait_for_lock(COLD_START_LIMIT_NS, lock_seen);
    closed |= pfd_en;
    apb_read(ADDR_STATUS, status);
    count_low = int'(dut.count_low);
    count_high = int'(dut.count_high);
    span = count_high - count_low;
    target = 16 * ratio;
    step = check_step(count_low, count_high, target);
    check($sformatf("F26_%s_%0d_step_misses", corner, ratio),
          seen > 0.0 && lock_seen < 0.0 && !closed && !lock && status[3:0] == 4'b1010
          && step != 0 && int'(band) == search_band + step,
          $sformatf("%s N %0d counts %0d %0d window %0d to %0d target %0d, search band %0d, band %0d, cal_error after %.2f us, lock seen %0d, pfd_en seen %0d, status 0x%0h",
                    corner, ratio, count_low, count_high, count_low - span / 8, count_high + span / 8, target,
                    search_band, band, seen < 0.0 ? -1.0 : (seen - enabled) / 1000.0, lock_seen >= 0.0,
                    closed, status));
  endtask

  // loss of lock with the loop held open and the oscillator off by a fraction

  task automatic case_offset(input string corner, input int ratio, input real offset);
    real lock_ns, volts, hz, changed, seen, windows;
    int presets_before;
    cold_start(ratio, 2 * COLD_START_LIMIT_NS, lock_ns, volts, hz);
    loop_open = 1'b1;
    fvco_scale = 1.0 + offset;
    changed = $realtime;
    wait_for_unlock(40 * LOCK_WINDOW_NS, seen);
    windows = seen < 0.0 ? -1.0 : (seen - changed) / LOCK_WINDOW_NS;
    check($sformatf("R7_%s_%0d_offset_%.1f%%", corner, ratio, 100.0 * offset),
          lock_ns > 0.0 && seen > 0.0 && windows <= 13.0,
          $sformatf("%s N %0d offset %.1f %% lock dropped after %.2f windows", corner, ratio,
                    100.0 * offset, windows));

    // without auto_relock the loop stays closed and takes the offset up itself
    loop_open = 1'b0;
    changed = $realtime;
    presets_before = presets;
    wait_for_lock(20 * LOCK_WINDOW_NS, seen);
    check($sformatf("hold_%s_%0d_offset_%.1f%%", corner, ratio, 100.0 * offset),
          seen > 0.0 && pfd_en && !cal_error && presets == presets_before,
          $sformatf("%s N %0d offset %.1f %% lock again %.2f us after the loop was closed, pfd_en %0d",
                    corner, ratio, 100.0 * offset, seen < 0.0 ? -1.0 : (seen - changed) / 1000.0, pfd_en));
    fvco_scale = 1.0;
  endtask

  // a band that misses the target once the loop closes: no lock, cal_error after the windows run out

  task automatic case_lock_timeout(input string corner, input int ratio, input real offset);
    real enabled, closed, failed;
    bit locked;
    logic [31:0] status;
    restart(ratio, 1'b0, enabled);
    while (!pfd_en && !cal_error && $realtime - enabled < 2 * COLD_START_LIMIT_NS) @(posedge clk);
    closed = pfd_en ? $realtime : -1.0;
    fvco_scale = 1.0 + offset;
    locked = 1'b0;
    failed = -1.0;
    while (closed > 0.0 && !cal_error && $realtime - closed < 40 * LOCK_WINDOW_NS) begin
      @(posedge clk);
      locked |= lock;
    end
    if (cal_error) failed = $realtime;
    apb_read(ADDR_STATUS, status);
    check($sformatf("lock_timeout_%s_%0d", corner, ratio),
          closed > 0.0 && failed > 0.0 && !locked && !pfd_en && status[2:0] == 3'b010
          && (failed - closed) / LOCK_WINDOW_NS > 15.0 && (failed - closed) / LOCK_WINDOW_NS < 17.0,
          $sformatf("%s N %0d oscillator %.0f %% off at closing, cal_error %.2f windows later, lock seen %0d, pfd_en %0d, status 0x%0h",
                    corner, ratio, 100.0 * offset, failed < 0.0 ? -1.0 : (failed - closed) / LOCK_WINDOW_NS,
                    locked, pfd_en, status));
    fvco_scale = 1.0;
  endtask

  // auto_relock recalibrates after a loss of lock

  task automatic case_relock(input string corner, input int ratio, input real offset);
    real enabled, first, dropped, again, volts, hz;
    restart(ratio, 1'b1, enabled);
    wait_for_lock(2 * COLD_START_LIMIT_NS, first);
    #2000;
    loop_open = 1'b1;
    fvco_scale = 1.0 + offset;
    wait_for_unlock(40 * LOCK_WINDOW_NS, dropped);
    loop_open = 1'b0;
    wait_for_lock(2 * COLD_START_LIMIT_NS, again);
    volts = 0.0;
    hz = 0.0;
    if (again > 0.0) begin
      #2000;
      mean_vctrl(1000.0, volts);
      measure_fvco(1000.0, hz);
    end
    check($sformatf("relock_%s_%0d", corner, ratio),
          first > 0.0 && dropped > 0.0 && again > 0.0 && again - dropped <= COLD_START_LIMIT_NS
          && !cal_error && volts >= WINDOW_LOW && volts <= WINDOW_HIGH && frequency_right(hz, ratio),
          $sformatf("%s N %0d offset %.1f %% relock %.2f us after the drop, band %0d, vctrl %.3f V, fvco %.4f MHz",
                    corner, ratio, 100.0 * offset, (again - dropped) / 1000.0, band, volts, hz / 1.0e6));
    fvco_scale = 1.0;
  endtask

  // auto_relock written after a loss of lock, with the loop still held open

  task automatic case_relock_set_later(input string corner, input int ratio, input real offset);
    real enabled, first, dropped, written, again, volts, hz;
    int presets_before;
    restart(ratio, 1'b0, enabled);
    wait_for_lock(2 * COLD_START_LIMIT_NS, first);
    #2000;
    loop_open = 1'b1;
    fvco_scale = 1.0 + offset;
    wait_for_unlock(40 * LOCK_WINDOW_NS, dropped);
    fvco_scale = 1.0;
    #2000;
    presets_before = presets;
    write(ADDR_CONTROL, 32'd3);
    written = $realtime;
    loop_open = 1'b0;
    wait_for_lock(2 * COLD_START_LIMIT_NS, again);
    volts = 0.0;
    hz = 0.0;
    if (again > 0.0) begin
      #2000;
      mean_vctrl(1000.0, volts);
      measure_fvco(1000.0, hz);
    end
    check($sformatf("relock_set_later_%s_%0d", corner, ratio),
          first > 0.0 && dropped > 0.0 && again > 0.0 && again - written <= COLD_START_LIMIT_NS
          && presets > presets_before && !cal_error && volts >= WINDOW_LOW && volts <= WINDOW_HIGH
          && frequency_right(hz, ratio),
          $sformatf("%s N %0d offset %.1f %% relock %.2f us after auto_relock was written, %0d presets, band %0d, vctrl %.3f V, fvco %.4f MHz",
                    corner, ratio, 100.0 * offset, again < 0.0 ? -1.0 : (again - written) / 1000.0,
                    presets - presets_before, band, volts, hz / 1.0e6));
  endtask

  // a new ratio while locked

  task automatic case_ratio_change(input string corner, input int from, input int to);
    real enabled, first, written, dropped, again, volts, hz;
    restart(from, 1'b0, enabled);
    wait_for_lock(2 * COLD_START_LIMIT_NS, first);
    #1000;
    write(ADDR_RATIO, 32'(to));
    written = $realtime;
    wait_for_unlock(10 * PERIOD_NS, dropped);
    wait_for_lock(2 * COLD_START_LIMIT_NS, again);
    volts = 0.0;
    hz = 0.0;
    if (again > 0.0) begin
      #2000;
      mean_vctrl(1000.0, volts);
      measure_fvco(1000.0, hz);
    end
    check($sformatf("ratio_change_%s_%0d_to_%0d", corner, from, to),
          first > 0.0 && dropped > 0.0 && again > 0.0 && again - written <= COLD_START_LIMIT_NS
          && p == 4'(to - 16) && volts >= WINDOW_LOW && volts <= WINDOW_HIGH && frequency_right(hz, to),
          $sformatf("%s N %0d to %0d relock %.2f us after the write, p %0d, band %0d, vctrl %.3f V, fvco %.4f MHz",
                    corner, from, to, (again - written) / 1000.0, p, band, volts, hz / 1.0e6));
  endtask

  task automatic case_cal_start(input string corner, input int ratio);
    real enabled, first, written, dropped, again;
    restart(ratio, 1'b0, enabled);
    wait_for_lock(2 * COLD_START_LIMIT_NS, first);
    #1000;
    write(ADDR_CONTROL, 32'd5);
    written = $realtime;
    wait_for_unlock(10 * PERIOD_NS, dropped);
    wait_for_lock(2 * COLD_START_LIMIT_NS, again);
    check($sformatf("cal_start_%s_%0d", corner, ratio),
          first > 0.0 && dropped > 0.0 && again > 0.0 && !cal_error,
          $sformatf("%s N %0d lock dropped %.0f ns after the write and returned %.2f us after it",
                    corner, ratio, dropped - written, (again - written) / 1000.0));
  endtask

  // bias wait

  task automatic case_bias_wait(input string corner);
    real enabled, seen;
    pd_fall = -1.0;
    byp_fall = -1.0;
    restart(20, 1'b0, enabled);
    cycles(100);
    check($sformatf("S3_%s", corner),
          pd_fall > 0.0 && byp_fall > 0.0 && byp_fall - pd_fall > 64 * PERIOD_NS - 0.01
          && byp_fall - pd_fall < 64 * PERIOD_NS + 0.01,
          $sformatf("byp fell %.2f reference cycles after pd", (byp_fall - pd_fall) / PERIOD_NS));
    wait_for_lock(2 * COLD_START_LIMIT_NS, seen);
  endtask

  // register errors

  task automatic case_ratio_range(input string corner);
    logic error_24, error_15, error_21, error_18;
    logic [31:0] ratio_first, ratio_refused, ratio_accepted;
    real enabled;
    restart(20, 1'b0, enabled);
    apb_read(ADDR_RATIO, ratio_first);
    apb_write(ADDR_RATIO, 32'd24, error_24);
    apb_write(ADDR_RATIO, 32'd15, error_15);
    apb_write(ADDR_RATIO, 32'd21, error_21);
    apb_read(ADDR_RATIO, ratio_refused);
    apb_write(ADDR_RATIO, 32'd18, error_18);
    apb_read(ADDR_RATIO, ratio_accepted);
    check($sformatf("R6_%s_ratio_write_24", corner),
          error_24 && error_15 && error_21 && !error_18 && ratio_first == 32'd20
          && ratio_refused == 32'd20 && ratio_accepted == 32'd18,
          $sformatf("pslverr %0d %0d %0d for 24, 15, 21 and %0d for 18, ratio %0d before, %0d after, %0d after 18",
                    error_24, error_15, error_21, error_18, ratio_first, ratio_refused, ratio_accepted));
  endtask

  // failures that must end in cal_error with the loop open

  task automatic case_no_calibration(input string name, input int ratio);
    real enabled, seen, lock_seen;
    logic [31:0] status;
    restart(ratio, 1'b0, enabled);
    wait_for_error(2 * COLD_START_LIMIT_NS, seen);
    wait_for_lock(COLD_START_LIMIT_NS, lock_seen);
    apb_read(ADDR_STATUS, status);
    check(name,
          seen > 0.0 && lock_seen < 0.0 && !lock && !pfd_en && status[1:0] == 2'b10,
          $sformatf("N %0d cal_error after %.2f us, lock %0d, pfd_en %0d, status 0x%0h, band %0d, counts %0d %0d",
                    ratio, seen < 0.0 ? -1.0 : (seen - enabled) / 1000.0, lock, pfd_en, status,
                    band, dut.count_low, dut.count_high));
  endtask

  task automatic case_dead_bias(input string corner, input int ratio);
    bias_dead = 1'b1;
    case_no_calibration($sformatf("R6_%s_%0d_dead_bias", corner, ratio), ratio);
    bias_dead = 1'b0;
  endtask

  // parameter file variants: tuning gain scaled about 0.60 V, optionally with another gain
  // above it, then every band scaled so that one band reaches a given frequency at one
  // control voltage

  // the name is split by hand because a scanned %d would take the underscores as digit separators
  task automatic table_entry(input string line, output bit found, output int band_index,
                             output int millivolts, output real value);
    string name, numbers;
    found = 0;
    if ($sscanf(line, "%s = %f", name, value) != 2) return;
    if (name.len() < 5 || name.substr(0, 1) != "f_") return;
    numbers = name.substr(2, name.len() - 1);
    for (int index = 0; index < numbers.len(); index++) if (numbers[index] == "_") numbers[index] = " ";
    found = $sscanf(numbers, "%d %d", band_index, millivolts) == 2 && band_index >= 0 && band_index < 16;
  endtask

  task automatic write_variant(input string base, input string path);
    int source, target, band_index, millivolts, anchor_band, anchor_mv;
    bit found;
    real gain, gain_above, anchor_hz, value, scale, anchor_value;
    real middle [0:15];
    string line;
    if (!$value$plusargs("gain=%f", gain)) gain = 1.0;
    if (!$value$plusargs("gain_above=%f", gain_above)) gain_above = gain;
    if (!$value$plusargs("anchor_band=%d", anchor_band)) anchor_band = -1;
    if (!$value$plusargs("anchor_mv=%d", anchor_mv)) anchor_mv = 600;
    if (!$value$plusargs("anchor_hz=%f", anchor_hz)) anchor_hz = 0.0;
    for (int index = 0; index < 16; index++) middle[index] = -1.0;
    anchor_value = -1.0;

    source = $fopen(base, "r");
    if (source == 0) begin
      $display("ERROR cannot read %s", base);
      $fatal(1);
    end
    while ($fgets(line, source) > 0) begin
      table_entry(line, found, band_index, millivolts, value);
      if (found && millivolts == 600) middle[band_index] = value;
      if (found && band_index == anchor_band && millivolts == anchor_mv) anchor_value = value;
    end
    $fclose(source);
    for (int index = 0; index < 16; index++) if (middle[index] < 0.0) begin
      $display("ERROR %s has no f_%0d_600", base, index);
      $fatal(1);
    end

    scale = 1.0;
    if (anchor_band >= 0) begin
      if (anchor_value < 0.0) begin
        $display("ERROR %s has no f_%0d_%0d", base, anchor_band, anchor_mv);
        $fatal(1);
      end
      scale = anchor_hz / (middle[anchor_band]
                           + (anchor_mv > 600 ? gain_above : gain) * (anchor_value - middle[anchor_band]));
    end

    source = $fopen(base, "r");
    target = $fopen(path, "w");
    if (target == 0) begin
      $display("ERROR cannot write %s", path);
      $fatal(1);
    end
    // benches/cold_sweep.py reads the first form of this line
    if (gain_above == gain)
      $fdisplay(target, "# written by benches/logic_tb.sv from %s with gain %.3f and scale %.5f", base, gain, scale);
    else
      $fdisplay(target, "# written by benches/logic_tb.sv from %s with gain %.3f, %.3f above 0.60 V, and scale %.5f",
                base, gain, gain_above, scale);
    while ($fgets(line, source) > 0) begin
      table_entry(line, found, band_index, millivolts, value);
      if (found)
        $fdisplay(target, "f_%0d_%0d = %.6e", band_index, millivolts,
                  scale * (middle[band_index] + (millivolts > 600 ? gain_above : gain) * (value - middle[band_index])));
      else
        $fwrite(target, "%s", line);
    end
    $fclose(source);
    $fclose(target);
  endtask

  // suites, one for each parameter file

  string suite;
  string variant_base;
  string variant_path;

  initial begin
    if ($value$plusargs("variant_out=%s", variant_path)) begin
      if (!$value$plusargs("params=%s", variant_base)) begin
        $display("ERROR no +params given for the variant");
        $fatal(1);
      end
      write_variant(variant_base, variant_path);
      $display("DONE variant %s", variant_path);
      $finish;
    end
    if (!$value$plusargs("suite=%s", suite)) begin
      $display("ERROR no +suite given");
      $fatal(1);
    end
    if (!$value$plusargs("params=%s", variant_base)) begin
      $display("ERROR no +params given");
      $fatal(1);
    end
    read_table(variant_base);
    #1 rst_n = 1'b0;
    cycles(2);

    if (suite == "tt") begin
      case_bias_wait("tt");
      case_cold_start("tt", 16);
      case_cold_start("tt", 20);
      case_band_sweep("tt", 18, 7, 0.015);
      case_offset("tt", 20, 0.005);
      case_offset("tt", 20, 0.03);
      case_lock_timeout("tt", 20, -0.5);
      case_relock("tt", 18, 0.03);
      case_relock_set_later("tt", 18, 0.03);
      case_ratio_change("tt", 16, 20);
      case_cal_start("tt", 18);
      case_ratio_range("tt");
      case_dead_bias("tt", 20);
    end else if (suite == "slow") begin
      case_cold_start("slow", 16);
      case_cold_start("slow", 20);
      case_band_sweep("slow", 18, 7, 0.015);
    end else if (suite == "fast") begin
      case_cold_start("fast", 16);
      case_cold_start("fast", 20);
      case_band_sweep("fast", 18, 7, 0.015);
    end else if (suite == "tt_fine_16") begin
      fine_sweeps("tt", 16, -1, 1'b0);
    end else if (suite == "tt_fine_20") begin
      fine_sweeps("tt", 20, -1, 1'b0);
    end else if (suite == "slow_fine_16") begin
      fine_sweeps("slow", 16, -1, 1'b0);
    end else if (suite == "slow_fine_20") begin
      // the band 0 and 1 threshold, where the check steps, rather than the nearest one; on
      // the committed slow file the starts at 3 and 6 ns step there, and must (F27)
      fine_sweeps("slow", 20, 0, 1'b1);
    end else if (suite == "fast_fine_16") begin
      fine_sweeps("fast", 16, -1, 1'b0);
    end else if (suite == "fast_fine_20") begin
      fine_sweeps("fast", 20, -1, 1'b0);
    end else if (suite == "slow_band0_edge") begin
      case_cold_start("slow_band0_edge", 20);
    end else if (suite == "slow_low_gain") begin
      for (int step = 0; step < 4; step++) case_trim("slow_low_gain", 16, 2.0 * step);
      for (int step = 0; step < 4; step++) case_trim("slow_low_gain", 20, 2.0 * step);
    end else if (suite == "fast_high_gain") begin
      for (int step = 0; step < 4; step++) case_trim("fast_high_gain", 16, 2.0 * step);
      for (int step = 0; step < 4; step++) case_trim("fast_high_gain", 20, 2.0 * step);
    end else if (suite == "tt_step_faster") begin
      case_band_step("tt", 20, -1, 1);
    end else if (suite == "tt_step_slower") begin
      case_band_step("tt", 20, 1, 0);
    end else if (suite == "tt_step_7_8") begin
      case_band_step("tt", 20, 1, 7);
    end else if (suite == "tt_step_8_7") begin
      case_band_step("tt", 20, -1, 8);
    end else if (suite == "tt_step_11_12") begin
      case_band_step("tt", 20, 1, 11);
    end else if (suite == "tt_step_12_11") begin
      case_band_step("tt", 20, -1, 12);
    end else if (suite == "tt_step_misses") begin
      case_step_misses("tt", 20);
    end else if (suite == "tt_short_bands") begin
      case_no_calibration("unreachable_tt_short_bands_20", 20);
    end else begin
      $display("ERROR unknown suite %s", suite);
      $fatal(1);
    end

    if (longest_lock_ns > 0.0)
      $display("longest_lock_us = %.3f (%s %s)", longest_lock_ns / 1000.0, suite, longest_lock_case);
    $display("stepped_starts = %0d (%s)", stepped_starts, suite);
    $display("DONE suite %s checks %0d failed %0d", suite, checks, failures);
    $finish;
  end

endmodule
