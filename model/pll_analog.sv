`timescale 1ns/1fs

module pll_analog (
  input  logic       ref_clk,
  input  logic       pd,
  input  logic       byp,
  input  logic [3:0] band,
  input  logic [3:0] icp,
  input  logic [3:0] p,
  input  logic       en,
  input  logic       preset,
  input  logic [1:0] psel,
  output logic       fvco,
  output logic       fdiv,
  output logic       fcal,
  output real        vctrl,
  input  real        fvco_scale,
  input  logic       bias_dead
);

  localparam int COUNT = 126;

  // parameters of the corner, read from +params=FILE
  string names [COUNT];
  real values [COUNT];
  logic ready = 1'b0;

  real vdd, bias_start_s, pfd_reset_s, pfd_delay_s;
  real icp_up_a [16];
  real icp_dn_a [16];
  real filter_r, filter_c1, filter_c2;
  real preset_v [3];
  real preset_tau_s;
  real table_hz [80];
  real v2i_pole_hz, div_delay_s, cal_delay_s;

  function automatic int slot(input string name);
    for (int i = 0; i < COUNT; i++) if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // plain decimal or exponent notation, nothing else on the value
  function automatic bit is_number(input string text);
    int i, digits, exponent;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      exponent = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        exponent++;
      end
      if (exponent == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_space(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  task automatic name_slots();
    int i;
    i = 0;
    names[i++] = "vdd";
    names[i++] = "bias_start_s";
    names[i++] = "pfd_reset_s";
    names[i++] = "pfd_delay_s";
    for (int c = 0; c < 16; c++) names[i++] = $sformatf("icp_up_%0d", c);
    for (int c = 0; c < 16; c++) names[i++] = $sformatf("icp_dn_%0d", c);
    names[i++] = "filter_r";
    names[i++] = "filter_c1";
    names[i++] = "filter_c2";
    for (int t = 0; t < 3; t++) names[i++] = $sformatf("preset_v%0d", t);
    names[i++] = "preset_tau_s";
    for (int b = 0; b < 16; b++)
      for (int mv = 350; mv <= 850; mv += 125) names[i++] = $sformatf("f_%0d_%0d", b, mv);
    names[i++] = "v2i_pole_hz";
    names[i++] = "div_delay_s";
    names[i++] = "cal_delay_s";
    if (i != COUNT) $fatal(1, "pll_analog: %0d parameter names for %0d slots", i, COUNT);
  endtask

  task automatic read_parameters(input string file);
    int fd, line_number, equals, found;
    string line, text, name, value;
    bit seen [COUNT];
    for (int i = 0; i < COUNT; i++) seen[i] = 0;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "pll_analog: cannot open the parameter file %s", file);
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      text = trim(line);
      if (text.len() == 0 || text[0] == "#") continue;
      equals = -1;
      for (int i = text.len() - 1; i >= 0; i--) if (text[i] == "=") equals = i;
      if (equals <= 0)
        $fatal(1, "pll_analog: %s line %0d is not 'name = value': %s", file, line_number, text);
      name = trim(text.substr(0, equals - 1));
      value = "";
      if (equals + 1 < text.len()) value = trim(text.substr(equals + 1, text.len() - 1));
      found = slot(name);
      if (found < 0) $fatal(1, "pll_analog: %s line %0d: unknown parameter %s", file, line_number, name);
      if (seen[found]) $fatal(1, "pll_analog: %s line %0d: %s is given twice", file, line_number, name);
      if (!is_number(value))
        $fatal(1, "pll_analog: %s line %0d: %s has no number: '%s'", file, line_number, name, value);
      values[found] = value.atoreal();
      seen[found] = 1;
    end
    $fclose(fd);
    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "pll_analog: %s has no %s", file, names[i]);
  endtask

  function automatic real value(input string name);
    return values[slot(name)];
  endfunction

  task automatic require(input string name, input real low, input bit above, input real high);
    real given;
    given = value(name);
    if (above && given <= low) $fatal(1, "pll_analog: %s = %g must be above %g", name, given, low);
    if (!above && given < low) $fatal(1, "pll_analog: %s = %g must be at least %g", name, given, low);
    if (given > high) $fatal(1, "pll_analog: %s = %g must be at most %g", name, given, high);
  endtask

  task automatic check_parameters();
    require("vdd", 0.0, 1, 10.0);
    require("bias_start_s", 0.0, 0, 1e-3);
    require("pfd_reset_s", 0.0, 0, 1e-6);
    require("pfd_delay_s", 0.0, 0, 1e-6);
    for (int c = 0; c < 16; c++) begin
      require($sformatf("icp_up_%0d", c), 0.0, 0, 1e-2);
      require($sformatf("icp_dn_%0d", c), 0.0, 0, 1e-2);
    end
    require("filter_r", 0.0, 1, 1e12);
    require("filter_c1", 0.0, 1, 1.0);
    require("filter_c2", 0.0, 1, 1.0);
    for (int t = 0; t < 3; t++) require($sformatf("preset_v%0d", t), 0.0, 0, value("vdd"));
    require("preset_tau_s", 0.0, 1, 1e-3);
    for (int b = 0; b < 16; b++)
      for (int mv = 350; mv <= 850; mv += 125) require($sformatf("f_%0d_%0d", b, mv), 0.0, 0, 1e12);
    require("v2i_pole_hz", 0.0, 1, 1e30);
    require("div_delay_s", 0.0, 0, 1e-6);
    require("cal_delay_s", 0.0, 0, 1e-6);
  endtask

  initial begin
    string file;
    name_slots();
    if (!$value$plusargs("params=%s", file)) $fatal(1, "pll_analog: no +params=FILE given");
    read_parameters(file);
    check_parameters();
    vdd = value("vdd");
    bias_start_s = value("bias_start_s");
    pfd_reset_s = value("pfd_reset_s");
    pfd_delay_s = value("pfd_delay_s");
    for (int c = 0; c < 16; c++) begin
      icp_up_a[c] = value($sformatf("icp_up_%0d", c));
      icp_dn_a[c] = value($sformatf("icp_dn_%0d", c));
    end
    filter_r = value("filter_r");
    filter_c1 = value("filter_c1");
    filter_c2 = value("filter_c2");
    for (int t = 0; t < 3; t++) preset_v[t] = value($sformatf("preset_v%0d", t));
    preset_tau_s = value("preset_tau_s");
    for (int b = 0; b < 16; b++)
      for (int m = 0; m < 5; m++) table_hz[b * 5 + m] = value($sformatf("f_%0d_%0d", b, 350 + 125 * m));
    v2i_pole_hz = value("v2i_pole_hz");
    div_delay_s = value("div_delay_s");
    cal_delay_s = value("cal_delay_s");
    // the blocks start one femtosecond later, once every port carries its value
    #1e-6;
    ready = 1'b1;
  end

  // no unknown control input once pd has fallen (Icarus only, Verilator has no x)
  // Icarus 13 misreads $isunknown of a concatenation, so the inputs are gathered first.
  logic pd_fallen = 1'b0;
  logic [19:0] controls;
  assign controls = {pd, byp, band, icp, p, en, preset, psel, bias_dead, ref_clk};
  always @(negedge pd) if (pd === 1'b0) pd_fallen = 1'b1;
  always @(controls or pd_fallen)
    if (pd_fallen && $isunknown(controls))
      $fatal(1, "pll_analog: unknown control input at %.3f ns: pd %b byp %b band %b icp %b p %b en %b preset %b psel %b bias_dead %b ref_clk %b",
             $realtime, pd, byp, band, icp, p, en, preset, psel, bias_dead, ref_clk);

  logic bias_up, up, dn;
  real current;

  // the filter's vctrl trajectory travels as one bus of five reals, so that the oscillator
  // sees all of them change in the same event
  logic [319:0] trajectory;

  pll_bias bias_block (
    .ready(ready), .pd(pd), .dead(bias_dead), .start_s(bias_start_s), .up(bias_up)
  );

  pll_pfd pfd_block (
    .ref_clk(ref_clk), .fdiv(fdiv), .en(en), .reset_s(pfd_reset_s), .delay_s(pfd_delay_s), .up(up), .dn(dn)
  );

  pll_chargepump pump_block (
    .bias_up(bias_up), .up(up), .dn(dn), .preset(preset), .code(icp), .up_a(icp_up_a), .dn_a(icp_dn_a),
    .current(current)
  );

  pll_loopfilter filter_block (
    .ready(ready), .current(current), .preset(preset), .psel(psel), .r(filter_r), .c1(filter_c1),
    .c2(filter_c2), .preset_v(preset_v), .preset_tau_s(preset_tau_s), .vdd(vdd), .vctrl(vctrl),
    .trajectory(trajectory)
  );

  pll_vco vco_block (
    .ready(ready), .bias_up(bias_up), .band(band), .trajectory(trajectory), .table_hz(table_hz),
    .pole_hz(v2i_pole_hz), .scale(fvco_scale), .clk(fvco)
  );

  pll_divider divider_block (
    .clk(fvco), .p(p), .div_delay_s(div_delay_s), .cal_delay_s(cal_delay_s), .fdiv(fdiv), .fcal(fcal)
  );

  // the step testbench starts the loop in lock at v: bias up, both capacitors at v, ring at f(v)
  task start_in_lock(input real v);
    bias_block.force_up();
    filter_block.hold(v);
    #1e-3;
    divider_block.restart();
    vco_block.start(v);
  endtask

endmodule
