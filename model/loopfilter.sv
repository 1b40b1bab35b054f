`timescale 1ns/1fs

module pll_loopfilter #(
  parameter real SAMPLE_S = 1e-9
) (
  input  logic         ready,
  input  real          current,
  input  logic         preset,
  input  logic [1:0]   psel,
  input  real          r,
  input  real          c1,
  input  real          c2,
  input  real          preset_v [3],
  input  real          preset_tau_s,
  input  real          vdd,
  output real          vctrl,
  output logic [319:0] trajectory
);

  localparam real HORIZON_S = 1e-6;

  // PUMP: pump current into the filter; PRESET: buffer drives vctrl toward a tap;
  // RAIL: the pump pushes vctrl into a rail, where its sources saturate and hold it
  typedef enum int {PUMP, PRESET, RAIL} mode_t;

  // state: vctrl (c2 node) and the c1 node at time since, in seconds
  real v1 = 0.0;
  real v2 = 0.0;
  real since = 0.0;
  mode_t mode = PUMP;
  real drive = 0.0;
  real level = 0.0;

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

  // vctrl(t) = c0 + slope t + decay exp(-t / tau) from since on
  real c0, slope, decay, tau;

  task automatic shape();
    real total, split_end;
    total = c1 + c2;
    case (mode)
      PRESET: begin
        c0 = level;
        slope = 0.0;
        decay = v2 - level;
        tau = preset_tau_s;
      end
      RAIL: begin
        c0 = level;
        slope = 0.0;
        decay = 0.0;
        tau = r * c1;
      end
      default: begin
        split_end = drive * r * c1 / total;
        c0 = (c1 * v1 + c2 * v2) / total + c1 / total * split_end;
        slope = drive / total;
        decay = c1 / total * (v2 - v1 - split_end);
        tau = r * c1 * c2 / total;
      end
    endcase
  endtask

  function automatic real vctrl_at(input real t);
    return c0 + slope * t + decay * $exp(-t / tau);
  endfunction

  // c1 over t: it follows vctrl through r, in closed form for each mode
  function automatic real c1_at(input real t);
    real total, t1, b;
    total = c1 + c2;
    t1 = r * c1;
    case (mode)
      PRESET: begin
        // equal time constants are detuned to keep the solution finite
        if (magnitude(preset_tau_s - t1) < 1e-9 * t1) t1 = t1 * (1.0 + 1e-6);
        b = (v2 - level) * preset_tau_s / (preset_tau_s - t1);
        return level + b * $exp(-t / preset_tau_s) + (v1 - level - b) * $exp(-t / t1);
      end
      RAIL: return level + (v1 - level) * $exp(-t / t1);
      default: return (c1 * v1 + c2 * v2) / total + drive * t / total
                      - c2 / total * (drive * r * c1 / total + (v2 - v1 - drive * r * c1 / total) * (1.0 - settle(t / tau)));
    endcase
  endfunction

  task automatic advance();
    real t;
    t = now_s() - since;
    if (t <= 0.0) return;
    v1 = c1_at(t);
    v2 = mode == RAIL ? level : vctrl_at(t);
    since = now_s();
    shape();
  endtask

  function automatic real crossing(input real from, input real to, input real target);
    real middle;
    logic rising;
    rising = vctrl_at(to) > vctrl_at(from);
    for (int i = 0; i < 200 && to - from > 1e-19; i++) begin
      middle = (from + to) / 2.0;
      if ((vctrl_at(middle) < target) == rising) from = middle;
      else to = middle;
    end
    return to;
  endfunction

  // first time before the horizon at which the pump drives vctrl into a rail, or a negative time;
  // vctrl has at most one extremum, so each side of it is monotonic
  task automatic find_rail(input real horizon, output real when, output real rail);
    real turn, ratio;
    real ends [3];
    int spans;
    when = -1.0;
    rail = 0.0;
    ends[0] = 0.0;
    spans = 1;
    if (decay != 0.0 && slope != 0.0) begin
      ratio = slope * tau / decay;
      if (ratio > 0.0 && ratio < 1.0) begin
        turn = -tau * $ln(ratio);
        if (turn > 0.0 && turn < horizon) begin
          ends[1] = turn;
          spans = 2;
        end
      end
    end
    ends[spans] = horizon;
    for (int j = 0; j < spans && when < 0.0; j++) begin
      if (vctrl_at(ends[j + 1]) > vdd) begin
        rail = vdd;
        when = crossing(ends[j], ends[j + 1], vdd);
      end else if (vctrl_at(ends[j + 1]) < 0.0) begin
        rail = 0.0;
        when = crossing(ends[j], ends[j + 1], 0.0);
      end
    end
  endtask

  task automatic check(input real v);
    if (v < -1e-6 || v > vdd + 1e-6)
      $fatal(1, "pll_loopfilter: vctrl %.4f V is outside 0 to %.3f V at %.3f ns", v, vdd, $realtime);
  endtask

  // a rail holds while the pump pushes into it harder than c1 draws through r
  task automatic take_inputs();
    drive = current;
    if (preset === 1'b1) begin
      if ($isunknown(psel) || psel > 2'd2)
        $fatal(1, "pll_loopfilter: preset with no ladder tap selected (psel %b) at %.3f ns", psel, $realtime);
      mode = PRESET;
      level = preset_v[psel];
    end else if (v2 <= 1e-12 && drive + v1 / r <= 0.0 && drive < 0.0) begin
      mode = RAIL;
      level = 0.0;
      v2 = 0.0;
    end else if (v2 >= vdd - 1e-12 && drive - (vdd - v1) / r >= 0.0 && drive > 0.0) begin
      mode = RAIL;
      level = vdd;
      v2 = vdd;
    end else mode = PUMP;
    shape();
  endtask

  task automatic publish();
    trajectory = {$realtobits(c0), $realtobits(slope), $realtobits(decay), $realtobits(tau), $realtobits(since)};
    vctrl = v2;
    check(v2);
  endtask

  real seen_current, wait_s, rail;
  logic seen_preset, rail_due;
  logic [1:0] seen_psel;
  int restarts = 0;
  int seen_restarts;

  initial begin
    trajectory = '0;
    vctrl = 0.0;
    wait (ready);
    since = now_s();
    take_inputs();
    publish();
    forever begin
      seen_current = current;
      seen_preset = preset;
      seen_psel = psel;
      seen_restarts = restarts;
      wait_s = HORIZON_S;
      rail_due = 1'b0;
      if (mode == PUMP) begin
        find_rail(HORIZON_S, wait_s, rail);
        rail_due = wait_s >= 0.0;
        if (!rail_due) wait_s = HORIZON_S;
      end

      fork
        #(wait_s * 1e9);
        wait (current != seen_current || preset !== seen_preset || psel !== seen_psel || restarts != seen_restarts);
      join_any
      disable fork;

      // the wake is rounded to the time step, so vctrl is put on the rail it was due to reach
      advance();
      if (mode == PUMP && rail_due && current == seen_current && preset === seen_preset
          && psel === seen_psel && restarts == seen_restarts) v2 = rail;
      if (mode == PUMP && v2 > vdd) v2 = vdd;
      if (mode == PUMP && v2 < 0.0) v2 = 0.0;
      take_inputs();
      publish();
    end
  end

  // vctrl between events, for the range check and for observers
  real sample_v;
  initial begin
    wait (ready);
    forever begin
      #(SAMPLE_S * 1e9);
      sample_v = mode == RAIL ? level : vctrl_at(now_s() - since);
      vctrl = sample_v;
      check(sample_v);
    end
  end

  // the step testbench starts both capacitors at one voltage
  task automatic hold(input real v);
    advance();
    v1 = v;
    v2 = v;
    take_inputs();
    publish();
    restarts++;
  endtask

endmodule
