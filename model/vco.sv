`timescale 1ns/1fs

module pll_vco (
  input  logic         ready,
  input  logic         bias_up,
  input  logic [3:0]   band,
  input  logic [319:0] trajectory,
  input  real          table_hz [80],
  input  real          pole_hz,
  input  real          scale,
  output logic         clk
);

  localparam int PIECES = 8;
  localparam real HORIZON_S = 1e-6;

  typedef enum int {IDLE, EDGE, CROSSING, RECHECK} wake_t;

  // vctrl seen from time since (s): w0 + w1 t + w2 exp(-t / tau)
  real w0, w1, w2, tau;

  // lagged frequency (Hz) and phase (cycles) at time since; clk toggles at every half cycle
  real since = 0.0;
  real freq = 0.0;
  real phase = 0.0;
  real next_toggle = 0.5;
  logic running = 1'b0;
  int restarts = 0;

  // static curve of the band, f = a + b vctrl on lo <= vctrl < hi, already times scale
  real lo [PIECES];
  real hi [PIECES];
  real a [PIECES];
  real b [PIECES];
  int pieces = 0;
  int piece = 0;

  // within one piece: f(t) = u0 + u1 (t - lag) + k exp(-t / tau) + m exp(-t / lag)
  real lag, u0, u1, k, m;

  // a product of $realtime comes out in whole time units in Verilator 5.046, so it is copied first
  function automatic real now_s();
    real ns;
    ns = $realtime;
    return ns * 1e-9;
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real settle(input real x);
    return x < 1e-6 ? x * (1.0 - x / 2.0 + x * x / 6.0) : 1.0 - $exp(-x);
  endfunction

  function automatic real level(input int j);
    return 0.35 + 0.125 * j;
  endfunction

  function automatic real vctrl_at(input real t);
    return w0 + w1 * t + w2 * $exp(-t / tau);
  endfunction

  function automatic real freq_at(input real t);
    return u0 + u1 * (t - lag) + k * $exp(-t / tau) + m * $exp(-t / lag);
  endfunction

  function automatic real phase_at(input real t);
    return phase + u0 * t + u1 * (t * t / 2.0 - lag * t) + k * tau * settle(t / tau) + m * lag * settle(t / lag);
  endfunction

  task automatic add_piece(input real from, input real to, input real offset, input real slope);
    lo[pieces] = from;
    hi[pieces] = to;
    a[pieces] = offset;
    b[pieces] = slope;
    pieces++;
  endtask

  // the end segments are extended, and the curve is clipped at zero frequency
  task automatic build_pieces();
    real slope, offset, from, to, zero, probe;
    pieces = 0;
    if ($isunknown(band)) begin
      add_piece(-1e30, 1e30, 0.0, 0.0);
      return;
    end
    for (int j = 0; j < 4; j++) begin
      slope = scale * (table_hz[band * 5 + j + 1] - table_hz[band * 5 + j]) / 0.125;
      offset = scale * table_hz[band * 5 + j] - slope * level(j);
      from = j == 0 ? -1e30 : level(j);
      to = j == 3 ? 1e30 : level(j + 1);
      zero = slope != 0.0 ? -offset / slope : 0.0;
      probe = j == 0 ? to - 1.0 : j == 3 ? from + 1.0 : (from + to) / 2.0;
      if (slope != 0.0 && zero > from && zero < to) begin
        if (slope > 0.0) begin
          add_piece(from, zero, 0.0, 0.0);
          add_piece(zero, to, offset, slope);
        end else begin
          add_piece(from, zero, offset, slope);
          add_piece(zero, to, 0.0, 0.0);
        end
      end else if (offset + slope * probe < 0.0) add_piece(from, to, 0.0, 0.0);
      else add_piece(from, to, offset, slope);
    end
  endtask

  // at a breakpoint the piece is the one that vctrl moves into
  task automatic select_piece();
    real v, rate;
    v = vctrl_at(0.0);
    rate = w1 - w2 / tau;
    piece = 0;
    for (int j = 1; j < pieces; j++) if (v >= lo[j]) piece = j;
    if (piece > 0 && v - lo[piece] < 1e-12 && rate < 0.0) piece--;
  endtask

  task automatic prepare();
    real u2, decay;
    lag = 1.0 / (6.283185307179586 * pole_hz);
    u0 = a[piece] + b[piece] * w0;
    u1 = b[piece] * w1;
    u2 = b[piece] * w2;
    // a filter time constant equal to the pole's is detuned to keep the solution finite
    decay = tau;
    if (magnitude(decay - lag) < 1e-9 * decay) decay = decay * (1.0 + 1e-6);
    k = u2 * decay / (decay - lag);
    m = freq - (u0 - u1 * lag + k);
  endtask

  task automatic take_trajectory();
    real c0, slope, decay, decay_tau, t0;
    c0 = $bitstoreal(trajectory[319:256]);
    slope = $bitstoreal(trajectory[255:192]);
    decay = $bitstoreal(trajectory[191:128]);
    decay_tau = $bitstoreal(trajectory[127:64]);
    t0 = $bitstoreal(trajectory[63:0]);
    if (decay_tau <= 0.0) begin
      decay = 0.0;
      decay_tau = 1.0;
    end
    tau = decay_tau;
    w0 = c0 + slope * (since - t0);
    w1 = slope;
    w2 = decay * $exp(-(since - t0) / tau);
  endtask

  task automatic advance();
    real t;
    t = now_s() - since;
    if (t <= 0.0) return;
    if (running) begin
      phase = phase_at(t);
      freq = freq_at(t);
    end
    w0 = w0 + w1 * t;
    w2 = w2 * $exp(-t / tau);
    since = now_s();
  endtask

  task automatic reload();
    if (scale < 0.0) $fatal(1, "pll_vco: fvco_scale %g is negative", scale);
    if (bias_up !== 1'b1) begin
      running = 1'b0;
      freq = 0.0;
      clk = 1'b0;
    end else if (!running) begin
      running = 1'b1;
      freq = 0.0;
      phase = 0.0;
      next_toggle = 0.5;
      clk = 1'b0;
    end
    take_trajectory();
    build_pieces();
    select_piece();
    prepare();
  endtask

  // time from since to the phase goal; negative when it lies beyond the horizon
  function automatic real time_to(input real goal);
    real low, high, t, next, error, rate;
    if (goal - phase <= 0.0) return 0.0;
    low = 0.0;
    high = (goal - phase) / (freq > 1e8 ? freq : 1e8);
    while (phase_at(high) < goal) begin
      low = high;
      high = 2.0 * high;
      if (high > HORIZON_S) return -1.0;
    end
    t = high;
    for (int i = 0; i < 100; i++) begin
      error = phase_at(t) - goal;
      rate = freq_at(t);
      if (error > 0.0) high = t;
      else low = t;
      next = rate > 0.0 ? t - error / rate : -1.0;
      if (next <= low || next >= high) next = (low + high) / 2.0;
      if (magnitude(next - t) < 1e-19 || high - low < 1e-19) return next;
      t = next;
    end
    return t;
  endfunction

  function automatic real crossing(input real from, input real to, input real target);
    real mid;
    logic rising;
    rising = vctrl_at(to) > vctrl_at(from);
    for (int i = 0; i < 200 && to - from > 1e-19; i++) begin
      mid = (from + to) / 2.0;
      if ((vctrl_at(mid) < target) == rising) from = mid;
      else to = mid;
    end
    return to;
  endfunction

  // first time before the horizon at which vctrl leaves the piece, and the direction, or a
  // negative time; vctrl has at most one extremum between events, so each side is monotonic
  task automatic find_exit(input real horizon, output real when, output int direction);
    real turn, ratio;
    real ends [3];
    int spans;
    when = -1.0;
    direction = 0;
    ends[0] = 0.0;
    spans = 1;
    if (w2 != 0.0 && w1 != 0.0) begin
      ratio = w1 * tau / w2;
      if (ratio > 0.0 && ratio < 1.0) begin
        turn = -tau * $ln(ratio);
        if (turn > 0.0 && turn < horizon) begin
          ends[1] = turn;
          spans = 2;
        end
      end
    end
    ends[spans] = horizon;
    for (int j = 0; j < spans && direction == 0; j++) begin
      if (piece < pieces - 1 && vctrl_at(ends[j + 1]) > hi[piece] + 1e-12) begin
        direction = 1;
        when = crossing(ends[j], ends[j + 1], hi[piece]);
      end else if (piece > 0 && vctrl_at(ends[j + 1]) < lo[piece] - 1e-12) begin
        direction = -1;
        when = crossing(ends[j], ends[j + 1], lo[piece]);
      end
    end
  endtask

  logic [319:0] seen_trajectory;
  logic [3:0] seen_band;
  real seen_scale;
  logic seen_bias;
  int seen_restarts;
  wake_t wake;
  real wait_s, edge_s, exit_s;
  int direction;

  initial begin
    clk = 1'b0;
    wait (ready);
    since = now_s();
    reload();
    forever begin
      seen_trajectory = trajectory;
      seen_band = band;
      seen_scale = scale;
      seen_bias = bias_up;
      seen_restarts = restarts;

      wake = IDLE;
      if (running) begin
        edge_s = time_to(next_toggle);
        find_exit(edge_s >= 0.0 ? edge_s : HORIZON_S, exit_s, direction);
        if (exit_s >= 0.0) begin
          wake = CROSSING;
          wait_s = exit_s;
        end else if (edge_s >= 0.0) begin
          wake = EDGE;
          wait_s = edge_s;
        end else begin
          wake = RECHECK;
          wait_s = HORIZON_S;
        end
      end

      if (wake == IDLE)
        wait (trajectory !== seen_trajectory || band !== seen_band || scale != seen_scale
              || bias_up !== seen_bias || restarts != seen_restarts);
      else begin
        fork
          #(wait_s * 1e9);
          wait (trajectory !== seen_trajectory || band !== seen_band || scale != seen_scale
                || bias_up !== seen_bias || restarts != seen_restarts);
        join_any
        disable fork;
      end

      advance();
      if (trajectory !== seen_trajectory || band !== seen_band || scale != seen_scale
          || bias_up !== seen_bias || restarts != seen_restarts)
        reload();
      else begin
        if (wake == EDGE) begin
          clk = ~clk;
          if (next_toggle >= 1.0) begin
            phase -= 1.0;
            next_toggle = 0.5;
          end else next_toggle = 1.0;
        end else if (wake == CROSSING) piece += direction;
        prepare();
      end
    end
  end

  // the step testbench starts the ring at the static frequency of v, with a rising edge now
  task automatic start(input real v);
    advance();
    running = 1'b1;
    build_pieces();
    piece = 0;
    for (int j = 1; j < pieces; j++) if (v >= lo[j]) piece = j;
    freq = a[piece] + b[piece] * v;
    phase = 0.5;
    next_toggle = 0.5;
    clk = 1'b0;
    prepare();
    restarts++;
  endtask

endmodule
