module pll_ctrl #(
  // trim gain in units of 2^-TRIM_FRACTION_BITS (7450 is 29.10)
  parameter int unsigned TRIM_GAIN = 7450,
  parameter int unsigned TRIM_FRACTION_BITS = 8,
  // fixed capacitance of a ring stage in halves of the bank's unit capacitor (c0 / cu = 9.5)
  parameter int unsigned BAND_C0_HALVES = 19,
  parameter int unsigned BIAS_CYCLES = 64,
  parameter int unsigned PRESET_CYCLES = 8,
  parameter int unsigned SEARCH_SETTLE_CYCLES = 4,
  parameter int unsigned SEARCH_WINDOW_CYCLES = 32,
  parameter int unsigned KVCO_SETTLE_CYCLES = 4,
  parameter int unsigned KVCO_WINDOW_CYCLES = 128,
  parameter int unsigned CLOSE_CYCLES = 100,
  parameter int unsigned LOCK_WINDOW_CYCLES = 32,
  parameter int unsigned LOCK_WINDOWS = 4,
  // windows after the loop closes within which lock must first rise
  parameter int unsigned LOCK_TIMEOUT_WINDOWS = 16
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic        fcal,
  input  logic        fdiv,

  output logic        pd,
  output logic        byp,
  output logic        pfd_en,
  output logic        preset,
  output logic [1:0]  preset_sel,
  output logic [3:0]  band,
  output logic [3:0]  icp,
  output logic [3:0]  p,
  output logic        lock,
  output logic        cal_error
);

  localparam int COUNT_BITS = 12;
  localparam int TIMER_BITS = 10;

  localparam logic [7:0] ADDR_RATIO      = 8'h00;
  localparam logic [7:0] ADDR_CONTROL    = 8'h04;
  localparam logic [7:0] ADDR_STATUS     = 8'h08;
  localparam logic [7:0] ADDR_BAND       = 8'h0C;
  localparam logic [7:0] ADDR_ICP        = 8'h10;
  localparam logic [7:0] ADDR_COUNT_LOW  = 8'h14;
  localparam logic [7:0] ADDR_COUNT_HIGH = 8'h18;
  localparam logic [7:0] ADDR_COUNT_BAND = 8'h1C;

  localparam logic [1:0] TAP_LOW  = 2'd0;
  localparam logic [1:0] TAP_MID  = 2'd1;
  localparam logic [1:0] TAP_HIGH = 2'd2;

  typedef enum logic [3:0] {
    OFF, BIAS, SEARCH, KVCO_LOW, KVCO_HIGH, CHECK, STEP, CLOSE, RUN, FAULT
  } state_t;

  // register block

  logic [4:0] ratio;
  logic       enable;
  logic       auto_relock;
  logic       cal_start;
  logic       cal_done;
  logic       band_stepped;
  logic [3:0] band_code;
  logic [3:0] icp_code;
  logic [COUNT_BITS-1:0] count_low;
  logic [COUNT_BITS-1:0] count_high;
  logic [COUNT_BITS-1:0] count_band;

  logic write_access;
  logic ratio_valid;

  assign pready = 1'b1;
  assign write_access = psel && penable && pwrite;
  assign ratio_valid = pwdata >= 32'd16 && pwdata <= 32'd20;
  assign pslverr = write_access && paddr == ADDR_RATIO && !ratio_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio <= 5'd20;
      enable <= 1'b0;
      auto_relock <= 1'b0;
      cal_start <= 1'b0;
    end else begin
      cal_start <= 1'b0;
      if (write_access) begin
        case (paddr)
          ADDR_RATIO:
            if (ratio_valid) ratio <= pwdata[4:0];
          ADDR_CONTROL: begin
            enable <= pwdata[0];
            auto_relock <= pwdata[1];
            cal_start <= pwdata[2];
          end
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    prdata = 32'd0;
    case (paddr)
      ADDR_RATIO:      prdata[4:0] = ratio;
      ADDR_CONTROL:    prdata[1:0] = {auto_relock, enable};
      ADDR_STATUS:     prdata[3:0] = {band_stepped, cal_done, cal_error, lock};
      ADDR_BAND:       prdata[3:0] = band_code;
      ADDR_ICP:        prdata[3:0] = icp_code;
      ADDR_COUNT_LOW:  prdata[COUNT_BITS-1:0] = count_low;
      ADDR_COUNT_HIGH: prdata[COUNT_BITS-1:0] = count_high;
      ADDR_COUNT_BAND: prdata[COUNT_BITS-1:0] = count_band;
      default: ;
    endcase
  end

  // edge counters

  logic [COUNT_BITS-1:0] fcal_count;
  logic [COUNT_BITS-1:0] fdiv_count;
  logic [COUNT_BITS-1:0] window_start;
  logic [COUNT_BITS-1:0] window_count;

  pll_ctrl_edge_counter #(.WIDTH(COUNT_BITS)) fcal_counter (
    .clk(clk), .rst_n(rst_n), .counted(fcal), .count(fcal_count)
  );

  pll_ctrl_edge_counter #(.WIDTH(COUNT_BITS)) fdiv_counter (
    .clk(clk), .rst_n(rst_n), .counted(fdiv), .count(fdiv_count)
  );

  // targets and thresholds

  logic [4:0]  ratio_active;
  logic [5:0]  search_halves;
  logic [17:0] search_scaled;
  logic [17:0] search_threshold;
  logic [17:0] search_unit;
  logic        search_extended;
  logic        search_close;
  logic [COUNT_BITS-1:0] kvco_target;
  logic [COUNT_BITS-1:0] span;
  logic [COUNT_BITS-1:0] extension;
  logic [COUNT_BITS:0]   target_raised;
  logic [COUNT_BITS:0]   high_edge;
  logic band_too_fast;
  logic band_too_slow;

  // the step from trial band c to the faster band c - 1 is cu / (c0 + (c - 1) cu), and a trial
  // band is kept when its count reaches the target 4N less half that step
  assign search_halves = 6'(BAND_C0_HALVES) + {1'b0, band_code, 1'b0} - 6'd2;
  assign search_unit = 18'(search_halves + 6'd1);
  assign search_scaled = 18'(window_count) * search_unit;
  assign search_threshold = (18'({ratio_active, 2'b00}) * 18'(search_halves)) << search_extended;

  // a count within one of its threshold can fall on either side of it, so such a trial is
  // counted for a second window and judged on the sum
  assign search_close = search_scaled + search_unit > search_threshold
                     && search_scaled < search_threshold + search_unit;

  assign kvco_target = COUNT_BITS'(ratio_active) << 4;

  // check window, the two tap counts extended by an eighth of their span
  assign span = count_high - count_low;
  assign extension = span >> 3;
  assign target_raised = {1'b0, kvco_target} + {1'b0, extension};
  assign high_edge = {1'b0, count_high} + {1'b0, extension};
  assign band_too_fast = target_raised < {1'b0, count_low};
  assign band_too_slow = {1'b0, kvco_target} > high_edge;

  // After a band step the counts of the new band are not taken again but scaled from the
  // measured band by the bank's ratio, (c0 + c cu) / (c0 + c' cu). The scaled counts must
  // then hold the target without the span/8 extension, which leaves room for the ratio's
  // error.
  logic [6:0] measured_halves;
  logic [6:0] band_halves;

  assign band_halves = 7'(BAND_C0_HALVES) + {2'b00, band_code, 1'b0};

  // shared shift-add
  //
  // The step check and the trim multiply by a band's capacitance in half units on one adder,
  // a bit of the halves a cycle, most significant first. The same adder subtracts the divisor
  // for the comparisons and the trim's division.
  localparam int HALVES_BITS = 6;
  localparam int DIVISOR_BITS = COUNT_BITS + HALVES_BITS;
  localparam int PRODUCT_BITS = DIVISOR_BITS + TRIM_FRACTION_BITS;
  // the gain product's first steps double the span product up to 2^(F - 1), half the divisor
  localparam int GAIN_STEPS = TRIM_FRACTION_BITS - 1;

  typedef enum logic [2:0] {
    IDLE, LOW_PRODUCT, TARGET_PRODUCT, HIGH_PRODUCT, SPAN_PRODUCT, GAIN_PRODUCT, DIVIDE
  } work_t;

  work_t                   work;
  logic                    stepping;
  logic [2:0]              product_bit;
  logic [PRODUCT_BITS-1:0] product;
  logic [DIVISOR_BITS-1:0] divisor;
  logic [4:0]              trim_quotient;

  logic [DIVISOR_BITS-1:0] gain_ratio;
  logic [DIVISOR_BITS-1:0] operand;
  logic [7:0]              multiplier;
  logic [PRODUCT_BITS-1:0] adder_a;
  logic [PRODUCT_BITS-1:0] adder_b;
  logic [PRODUCT_BITS-1:0] adder_sum;
  logic                    at_least;

  // ratios 16 to 20 alone, so that synthesis builds a table rather than a multiplier
  always_comb
    case (ratio_active)
      5'd16: gain_ratio = DIVISOR_BITS'(TRIM_GAIN * 16);
      5'd17: gain_ratio = DIVISOR_BITS'(TRIM_GAIN * 17);
      5'd18: gain_ratio = DIVISOR_BITS'(TRIM_GAIN * 18);
      5'd19: gain_ratio = DIVISOR_BITS'(TRIM_GAIN * 19);
      default: gain_ratio = DIVISOR_BITS'(TRIM_GAIN * 20);
    endcase

  always_comb
    case (work)
      LOW_PRODUCT:    operand = DIVISOR_BITS'(count_low);
      TARGET_PRODUCT: operand = DIVISOR_BITS'(kvco_target);
      HIGH_PRODUCT:   operand = DIVISOR_BITS'(count_high);
      SPAN_PRODUCT:   operand = DIVISOR_BITS'(span);
      default:        operand = gain_ratio;
    endcase

  assign multiplier = work == TARGET_PRODUCT || work == GAIN_PRODUCT ? 8'(band_halves)
                                                                     : 8'(measured_halves);

  // a step adds the operand to twice the product, otherwise the adder takes product - divisor
  assign adder_a = stepping ? {product[PRODUCT_BITS-2:0], 1'b0} : product;
  assign adder_b = stepping ? (multiplier[product_bit] ? PRODUCT_BITS'(operand) : '0)
                            : ~PRODUCT_BITS'(divisor);
  assign {at_least, adder_sum} = {1'b0, adder_a} + {1'b0, adder_b} + (PRODUCT_BITS + 1)'(!stepping);

  // sequencer

  state_t state;
  logic [TIMER_BITS-1:0] timer;
  logic                  counting;
  logic [3:0]            search_bit;
  logic [2:0]            exact_windows;
  logic [4:0]            waited_windows;
  logic                  locked_once;
  logic signed [2:0]     error_sum;

  logic                  timer_done;
  logic [3:0]            search_next;
  logic                  search_keep;
  logic signed [COUNT_BITS:0] window_error;
  logic signed [COUNT_BITS+1:0] error_sum_next;
  logic                  lock_lost;
  logic                  start_search;

  assign timer_done = timer == '0;
  assign window_count = fcal_count - window_start;
  assign search_keep = search_scaled >= search_threshold;
  assign search_next = search_keep ? band_code : band_code & ~search_bit;
  assign window_error = $signed({1'b0, fdiv_count - window_start})
                      - $signed((COUNT_BITS+1)'(LOCK_WINDOW_CYCLES));
  assign error_sum_next = (COUNT_BITS+2)'(window_error) + (COUNT_BITS+2)'(error_sum);

  assign lock_lost = state == RUN && timer_done && lock
                  && (error_sum_next >= 2 || error_sum_next <= -2);

  // A search follows the bias wait, a new ratio, cal_start, and a loss of lock with
  // auto_relock. auto_relock set while the loop is unlocked after a loss also starts one.
  assign start_search = (state == BIAS && timer_done)
                     || (lock_lost && auto_relock)
                     || (state == RUN && locked_once && !lock && auto_relock)
                     || (state != OFF && state != BIAS && (cal_start || ratio != ratio_active));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      timer <= '0;
      counting <= 1'b0;
      search_extended <= 1'b0;
      window_start <= '0;
      search_bit <= 4'b0000;
      exact_windows <= '0;
      waited_windows <= '0;
      locked_once <= 1'b0;
      error_sum <= '0;
      ratio_active <= 5'd20;
      work <= IDLE;
      stepping <= 1'b0;
      product_bit <= '0;
      product <= '0;
      divisor <= '0;
      trim_quotient <= '0;
      band_stepped <= 1'b0;
      measured_halves <= 7'(BAND_C0_HALVES);
      band_code <= 4'd0;
      icp_code <= 4'd0;
      count_low <= '0;
      count_high <= '0;
      count_band <= '0;
      pd <= 1'b1;
      byp <= 1'b1;
      preset <= 1'b1;
      preset_sel <= TAP_MID;
      pfd_en <= 1'b0;
      p <= 4'd0;
      lock <= 1'b0;
      cal_error <= 1'b0;
      cal_done <= 1'b0;
    end else if (!enable) begin
      state <= OFF;
      work <= IDLE;
      stepping <= 1'b0;
      pd <= 1'b1;
      byp <= 1'b1;
      preset <= 1'b1;
      preset_sel <= TAP_MID;
      pfd_en <= 1'b0;
      p <= 4'd0;
      lock <= 1'b0;
      cal_done <= 1'b0;
    end else if (start_search) begin
      state <= SEARCH;
      ratio_active <= ratio;
      timer <= TIMER_BITS'(PRESET_CYCLES + SEARCH_SETTLE_CYCLES - 1);
      counting <= 1'b0;
      search_extended <= 1'b0;
      search_bit <= 4'b1000;
      band_code <= 4'b1000;
      work <= IDLE;
      stepping <= 1'b0;
      band_stepped <= 1'b0;
      byp <= 1'b0;
      preset <= 1'b1;
      preset_sel <= TAP_MID;
      pfd_en <= 1'b0;
      p <= 4'd0;
      lock <= 1'b0;
      cal_error <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      if (!timer_done) timer <= timer - 1'b1;

      if (stepping) begin
        product <= adder_sum;
        product_bit <= product_bit - 1'b1;
        stepping <= product_bit != '0;
      end

      case (state)
        OFF: begin
          state <= BIAS;
          pd <= 1'b0;
          timer <= TIMER_BITS'(BIAS_CYCLES - 1);
        end

        // byp stays high through the bias wait and falls with the search start
        BIAS: ;

        // binary search from the MSB, a higher code is slower
        SEARCH:
          if (timer_done && !counting) begin
            counting <= 1'b1;
            window_start <= fcal_count;
            timer <= TIMER_BITS'(SEARCH_WINDOW_CYCLES - 1);
          end else if (timer_done && !search_extended && search_close) begin
            search_extended <= 1'b1;
            timer <= TIMER_BITS'(SEARCH_WINDOW_CYCLES - 1);
          end else if (timer_done) begin
            counting <= 1'b0;
            search_extended <= 1'b0;
            count_band <= window_count;
            search_bit <= search_bit >> 1;
            if (search_bit[0]) begin
              state <= KVCO_LOW;
              band_code <= search_next;
              preset_sel <= TAP_LOW;
              timer <= TIMER_BITS'(KVCO_SETTLE_CYCLES - 1);
            end else begin
              band_code <= search_next | (search_bit >> 1);
              timer <= TIMER_BITS'(SEARCH_SETTLE_CYCLES - 1);
            end
          end

        KVCO_LOW:
          if (timer_done && !counting) begin
            counting <= 1'b1;
            window_start <= fcal_count;
            timer <= TIMER_BITS'(KVCO_WINDOW_CYCLES - 1);
          end else if (timer_done) begin
            counting <= 1'b0;
            count_low <= window_count;
            if (window_count == '0) begin
              state <= FAULT;
            end else begin
              state <= KVCO_HIGH;
              preset_sel <= TAP_HIGH;
              timer <= TIMER_BITS'(KVCO_SETTLE_CYCLES - 1);
            end
          end

        KVCO_HIGH:
          if (timer_done && !counting) begin
            counting <= 1'b1;
            window_start <= fcal_count;
            timer <= TIMER_BITS'(KVCO_WINDOW_CYCLES - 1);
          end else if (timer_done) begin
            counting <= 1'b0;
            count_high <= window_count;
            if (window_count == '0) state <= FAULT;
            else state <= CHECK;
          end

        // one step of band toward the target is allowed, judged on scaled counts
        CHECK:
          if (count_high <= count_low) begin
            state <= FAULT;
          end else if (band_too_fast || band_too_slow) begin
            if ((band_too_fast && band_code == 4'd15) || (band_too_slow && band_code == 4'd0)) begin
              state <= FAULT;
            end else begin
              state <= STEP;
              band_stepped <= 1'b1;
              measured_halves <= band_halves;
              band_code <= band_too_fast ? band_code + 1'b1 : band_code - 1'b1;
              work <= LOW_PRODUCT;
              product <= '0;
              product_bit <= 3'(HALVES_BITS - 1);
              stepping <= 1'b1;
            end
          end else begin
            state <= CLOSE;
            measured_halves <= band_halves;
            work <= SPAN_PRODUCT;
            product <= '0;
            product_bit <= 3'(HALVES_BITS - 1);
            stepping <= 1'b1;
            preset_sel <= TAP_MID;
            timer <= TIMER_BITS'(CLOSE_CYCLES - 1);
          end

        // count_low (19 + 2c) <= 16N (19 + 2c') <= count_high (19 + 2c)
        STEP:
          if (!stepping)
            case (work)
              LOW_PRODUCT: begin
                divisor <= product[DIVISOR_BITS-1:0];
                work <= TARGET_PRODUCT;
                product <= '0;
                product_bit <= 3'(HALVES_BITS - 1);
                stepping <= 1'b1;
              end
              TARGET_PRODUCT:
                if (!at_least) begin
                  state <= FAULT;
                  work <= IDLE;
                end else begin
                  divisor <= product[DIVISOR_BITS-1:0];
                  work <= HIGH_PRODUCT;
                  product <= '0;
                  product_bit <= 3'(HALVES_BITS - 1);
                  stepping <= 1'b1;
                end
              default:
                if (!at_least) begin
                  state <= FAULT;
                  work <= IDLE;
                end else begin
                  state <= CLOSE;
                  work <= SPAN_PRODUCT;
                  product <= '0;
                  product_bit <= 3'(HALVES_BITS - 1);
                  stepping <= 1'b1;
                  preset_sel <= TAP_MID;
                  timer <= TIMER_BITS'(CLOSE_CYCLES - 1);
                end
            endcase

        // The trim runs during the close: n = round(G N (19 + 2c') / (span (19 + 2c) 2^F))
        // by repeated subtraction of the divisor span (19 + 2c) from
        // (2^(F - 1) span (19 + 2c) + G N (19 + 2c')) / 2^F, code = clamp(n - 8, 0, 15).
        CLOSE:
          if (work != IDLE) begin
            if (!stepping)
              case (work)
                SPAN_PRODUCT: begin
                  divisor <= product[DIVISOR_BITS-1:0];
                  work <= GAIN_PRODUCT;
                  product_bit <= 3'(GAIN_STEPS - 1);
                  stepping <= 1'b1;
                end
                GAIN_PRODUCT: begin
                  product <= product >> TRIM_FRACTION_BITS;
                  trim_quotient <= '0;
                  work <= DIVIDE;
                end
                default:
                  if (at_least && trim_quotient != 5'd23) begin
                    product <= adder_sum;
                    trim_quotient <= trim_quotient + 1'b1;
                  end else begin
                    work <= IDLE;
                    icp_code <= trim_quotient < 5'd8 ? 4'd0 : 4'(trim_quotient - 5'd8);
                  end
              endcase
          end else if (timer_done) begin
            state <= RUN;
            preset <= 1'b0;
            p <= 4'(ratio_active - 5'd16);
            pfd_en <= 1'b1;
            cal_done <= 1'b1;
            window_start <= fdiv_count;
            exact_windows <= '0;
            waited_windows <= '0;
            locked_once <= 1'b0;
            error_sum <= '0;
            timer <= TIMER_BITS'(LOCK_WINDOW_CYCLES - 1);
          end

        // lock on consecutive exact windows, drop it on a running error of two
        RUN:
          if (timer_done) begin
            window_start <= fdiv_count;
            timer <= TIMER_BITS'(LOCK_WINDOW_CYCLES - 1);
            if (!lock) begin
              if (!locked_once) waited_windows <= waited_windows + 1'b1;
              if (window_error != 0) begin
                exact_windows <= '0;
              end else if (exact_windows == 3'(LOCK_WINDOWS - 1)) begin
                lock <= 1'b1;
                locked_once <= 1'b1;
                error_sum <= '0;
              end else begin
                exact_windows <= exact_windows + 1'b1;
              end

              // A band that a step accepted on scaled counts may still miss the target. The
              // loop then never locks, so the calibration fails once the windows run out.
              if (!locked_once && waited_windows == 5'(LOCK_TIMEOUT_WINDOWS - 1)
                  && !(window_error == 0 && exact_windows == 3'(LOCK_WINDOWS - 1))) begin
                state <= FAULT;
                cal_error <= 1'b1;
                cal_done <= 1'b0;
                pfd_en <= 1'b0;
                preset <= 1'b1;
                preset_sel <= TAP_MID;
                p <= 4'd0;
              end
            end else if (lock_lost) begin
              lock <= 1'b0;
              exact_windows <= '0;
            end else begin
              error_sum <= 3'(error_sum_next);
            end
          end

        // the loop stays open with the filter held at the middle tap
        FAULT: begin
          cal_error <= 1'b1;
          work <= IDLE;
          stepping <= 1'b0;
          preset <= 1'b1;
          preset_sel <= TAP_MID;
          pfd_en <= 1'b0;
          p <= 4'd0;
        end

        default:
          state <= OFF;
      endcase
    end
  end

  assign band = band_code;
  assign icp = icp_code;

`ifndef SYNTHESIS

  // invariants

  function automatic int larger(input int first, input int second);
    return first > second ? first : second;
  endfunction

  localparam int TIMER_LIMIT =
      larger(larger(larger(BIAS_CYCLES, PRESET_CYCLES + SEARCH_SETTLE_CYCLES),
                    larger(SEARCH_WINDOW_CYCLES, KVCO_SETTLE_CYCLES)),
             larger(larger(KVCO_WINDOW_CYCLES, CLOSE_CYCLES), LOCK_WINDOW_CYCLES)) - 1;

  // begin and end kept, because iverilog -gno-assertions crashes on an initial that holds
  // nothing but an assertion
  initial begin
    waits_fit_timer: assert (TIMER_LIMIT < 2 ** TIMER_BITS)
      else $fatal(1, "waits_fit_timer: a wait of %0d cycles does not fit the %0d-bit timer",
                  TIMER_LIMIT + 1, TIMER_BITS);
    lock_timeout_fits: assert (LOCK_TIMEOUT_WINDOWS > LOCK_WINDOWS && LOCK_TIMEOUT_WINDOWS < 32)
      else $fatal(1, "lock_timeout_fits: %0d windows do not lie between %0d and 32",
                  LOCK_TIMEOUT_WINDOWS, LOCK_WINDOWS);
    // the largest trim product, 2^(F - 1) divisor + G N (19 + 2c'), at N = 20 and band 15
    products_fit: assert (BAND_C0_HALVES + 30 < 2 ** HALVES_BITS
                          && GAIN_STEPS >= HALVES_BITS && GAIN_STEPS <= 8
                          && longint'(TRIM_GAIN) * 20 < 2 ** DIVISOR_BITS
                          && longint'(TRIM_GAIN) * 20 * (longint'(BAND_C0_HALVES) + 30) < 2 ** (PRODUCT_BITS - 1))
      else $fatal(1, "products_fit: gain %0d, halves %0d and %0d fraction bits overflow the shift-add",
                  TRIM_GAIN, BAND_C0_HALVES, TRIM_FRACTION_BITS);
  end

  // values of the previous edge
  logic       previous_valid;
  state_t     state_before;
  logic [3:0] band_before;
  logic [3:0] icp_before;
  logic [3:0] p_before;
  logic [4:0] ratio_before;
  logic       pslverr_before;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous_valid <= 1'b0;
    end else begin
      previous_valid <= 1'b1;
      state_before <= state;
      band_before <= band_code;
      icp_before <= icp_code;
      p_before <= p;
      ratio_before <= ratio;
      pslverr_before <= pslverr;
    end
  end

  // $isunknown is given a named vector, because Icarus 13 reports any concatenation as unknown
  logic [23:0] controls;

  assign controls = {state, pd, byp, pfd_en, preset, preset_sel, band, icp, p, lock, cal_error};

  // filter tap of each state, any of the three in FAULT
  logic [1:0] tap_expected;

  always_comb
    case (state)
      KVCO_LOW: tap_expected = TAP_LOW;
      KVCO_HIGH, CHECK, STEP: tap_expected = TAP_HIGH;
      default: tap_expected = TAP_MID;
    endcase

  // A failed check stops the simulation with $fatal, because $error leaves the exit code of
  // vvp at zero and a bench would then pass.
  always @(posedge clk) begin
    if (previous_valid) begin
      outputs_known:
        assert (!$isunknown(controls))
        else $fatal(1, "outputs_known: the state or an output to the analog blocks is unknown");

      // sequencer
      lock_closed_loop:
        assert (!lock || (state == RUN && pfd_en && !preset))
        else $fatal(1, "lock_closed_loop: lock is high in state %s, pfd_en %b, preset %b",
                    state.name(), pfd_en, preset);
      closed_only_in_run:
        assert (pfd_en == (state == RUN) && preset == (state != RUN) && cal_done == (state == RUN)
                && p == (state == RUN ? 4'(ratio_active - 5'd16) : 4'd0))
        else $fatal(1, "closed_only_in_run: state %s, pfd_en %b, preset %b, cal_done %b, p %0d",
                    state.name(), pfd_en, preset, cal_done, p);
      power_follows_state:
        assert (pd == (state == OFF) && byp == (state == OFF || state == BIAS))
        else $fatal(1, "power_follows_state: state %s, pd %b, byp %b", state.name(), pd, byp);
      cal_error_loop_open:
        assert (!cal_error || state == FAULT || state == OFF || state == BIAS)
        else $fatal(1, "cal_error_loop_open: cal_error is high in state %s", state.name());
      preset_tap:
        assert (preset_sel != 2'd3 && (state == FAULT || preset_sel == tap_expected))
        else $fatal(1, "preset_tap: tap %0d in state %s", preset_sel, state.name());
      search_trial:
        assert (state != SEARCH
                || (search_bit != 4'd0 && (search_bit & (search_bit - 4'd1)) == 4'd0
                    && (band_code & search_bit) != 4'd0
                    && (band_code & (search_bit - 4'd1)) == 4'd0))
        else $fatal(1, "search_trial: band %b with search bit %b", band_code, search_bit);

      // counts and ranges
      counts_ordered:
        assert (!(state == STEP || state == CLOSE || state == RUN)
                || (count_low != '0 && count_high > count_low))
        else $fatal(1, "counts_ordered: counts %0d and %0d in state %s", count_low, count_high,
                    state.name());
      ratio_range:
        assert (ratio >= 5'd16 && ratio <= 5'd20 && ratio_active >= 5'd16 && ratio_active <= 5'd20)
        else $fatal(1, "ratio_range: ratio %0d, ratio in use %0d", ratio, ratio_active);
      trim_quotient_range:
        assert (trim_quotient <= 5'd23)
        else $fatal(1, "trim_quotient_range: trim quotient %0d", trim_quotient);
      shift_add_in_step_or_close:
        assert (work == IDLE ? !stepping
                : state == STEP ? work == LOW_PRODUCT || work == TARGET_PRODUCT || work == HIGH_PRODUCT
                : state == CLOSE && (work == SPAN_PRODUCT || work == GAIN_PRODUCT || work == DIVIDE))
        else $fatal(1, "shift_add_in_step_or_close: %s in state %s, stepping %b", work.name(),
                    state.name(), stepping);
      trimmed_before_closing:
        assert (!(state_before == CLOSE && state == RUN) || work == IDLE)
        else $fatal(1, "trimmed_before_closing: the loop closed during %s", work.name());
      timer_range:
        assert (int'(timer) <= TIMER_LIMIT)
        else $fatal(1, "timer_range: timer %0d above %0d in state %s", timer, TIMER_LIMIT,
                    state.name());
      lock_detector_range:
        assert (int'(exact_windows) < LOCK_WINDOWS && error_sum >= -3'sd1 && error_sum <= 3'sd1
                && (state != RUN || locked_once || int'(waited_windows) < LOCK_TIMEOUT_WINDOWS))
        else $fatal(1, "lock_detector_range: %0d exact windows, error sum %0d, %0d windows without lock",
                    exact_windows, error_sum, waited_windows);

      // register block
      pslverr_bad_ratio:
        assert (pslverr == (psel && penable && pwrite && paddr == ADDR_RATIO
                            && (pwdata < 32'd16 || pwdata > 32'd20)))
        else $fatal(1, "pslverr_bad_ratio: pslverr %b, pwrite %b, pwdata 0x%0h at 0x%02h", pslverr,
                    pwrite, pwdata, paddr);
      ratio_kept_on_error:
        assert (!pslverr_before || ratio == ratio_before)
        else $fatal(1, "ratio_kept_on_error: a refused write changed the ratio from %0d to %0d",
                    ratio_before, ratio);

      // codes
      codes_held_closed:
        assert (!(state_before == RUN && state == RUN)
                || (band_code == band_before && icp_code == icp_before && p == p_before))
        else $fatal(1, "codes_held_closed: band %0d to %0d, icp %0d to %0d, p %0d to %0d in RUN",
                    band_before, band_code, icp_before, icp_code, p_before, p);
      band_held_kvco:
        assert (!((state_before == KVCO_LOW || state_before == KVCO_HIGH)
                  && (state == KVCO_LOW || state == KVCO_HIGH || state == CHECK))
                || band_code == band_before)
        else $fatal(1, "band_held_kvco: band %0d to %0d between the Kvco counts", band_before,
                    band_code);
      // judged on the counts, not on band_too_fast and band_too_slow
      band_step_toward_target:
        assert (!(state_before == CHECK && state == STEP)
                || (kvco_target < count_low && {1'b0, band_code} == {1'b0, band_before} + 5'd1)
                || (kvco_target > count_high && {1'b0, band_code} + 5'd1 == {1'b0, band_before}))
        else $fatal(1, "band_step_toward_target: band %0d to %0d for the target %0d and counts %0d %0d",
                    band_before, band_code, kvco_target, count_low, count_high);
    end
  end

`endif

endmodule


// kept in this file so that synthesis reads a single file
/* verilator lint_off DECLFILENAME */
module pll_ctrl_edge_counter #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             counted,
  output logic [WIDTH-1:0] count
);

  logic             reset_meta;
  logic             counted_reset;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] sampled;
  logic [WIDTH-1:0] synchronised;
  logic [WIDTH-1:0] decoded;

  // reset released in the counted domain
  always_ff @(posedge counted or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      counted_reset <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      counted_reset <= reset_meta;
    end
  end

  assign binary_next = binary + 1'b1;

  always_ff @(posedge counted or negedge counted_reset) begin
    if (!counted_reset) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end
  end

  // only one gray bit changes at an edge, so a sample taken during the change reads either
  // neighbour. The second flop gives the sample a full reference period to resolve.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sampled <= '0;
      synchronised <= '0;
    end else begin
      sampled <= gray;
      synchronised <= sampled;
    end
  end

  for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : decode
    assign decoded[bit_index] = ^(synchronised >> bit_index);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else count <= decoded;
  end

endmodule
/* verilator lint_on DECLFILENAME */
