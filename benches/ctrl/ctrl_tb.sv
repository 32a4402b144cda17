`timescale 1ns / 1ps

// Self-checking bench of pga_ctrl at the 26 MHz reference, with the stage's real-number model
// (rtl/pga_model.sv, its default parameters and step) on pga_ctrl's outputs. Every expectation is written
// here from README.md ("Control logic") and the architecture document, section 2 (the pga_ctrl row of
// "Blocks and ports"), never from the package's functions. Inputs change a quarter period after a
// rising edge and the outputs are read there too, so nothing moves at an edge.
//
// The model takes a differential tone computed here (1 MHz, 26 clocks a period, with a dc part), set
// half a model step before each step of the model, so that the input never changes at the instant the
// model reads it; the model's step is even in ps, so its steps never meet a rising edge (k x 19.231 ns,
// k odd). The output is read between the model's steps, and a window of it is fitted by least squares
// with P sin + Q cos + R of the tone (gain = sqrt(P^2 + Q^2) / amplitude, offset = R). The pair's checks:
// the output exactly 0 at every read with en low (in reset and after rx_en falls), within the model's
// swing at every read, and the model's integrator held at every read with dc_rst high; the tone through
// the signal path during the power-up count; the gain at codes 10, 5, 0 and 12 (clamped to 10) in the
// narrow phase; a gain step's new gain within a period, inside the wide phase it restarts; a dc input
// offset passed while dc_rst holds the integrator and removed by the wide phase; the output clipped at
// the swing for an oversized tone.
//
// Prints "checks = N" and "failures = M", a line for each failed check, and the model's figures as
// "model_... = value".
module ctrl_tb;

  localparam realtime PERIOD  = 1000.0 / 26.0;   // ns
  localparam realtime QUARTER = PERIOD / 4.0;
  // README: dc_rst holds the integrator for 70 clocks from enable (POWERUP_CYCLES = 69)
  localparam int      RST_CLOCKS = 70;
  // README: rx_en is synchronised by two flip-flops, and en is registered after them, so en follows
  // rx_en on the third edge
  localparam int      EN_DELAY = 3;

  // inputs
  logic       clk = 1'b0;
  logic       rst_n;
  logic       rx_en;
  logic [3:0] gain;
  logic [3:0] bw;
  logic [7:0] wide_cnt;

  // pga_ctrl's outputs: the control lines of the stage; the real-number model attaches here
  wire       en;
  wire       dc_rst;
  wire       dc_wide;
  wire       att;
  wire [5:0] tap;
  wire [3:0] sec;
  wire [3:0] cc;
  wire [3:0] cpn;

  pga_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .rx_en(rx_en), .gain(gain), .bw(bw), .wide_cnt(wide_cnt),
    .en(en), .dc_rst(dc_rst), .dc_wide(dc_wide), .att(att), .tap(tap), .sec(sec), .cc(cc), .cpn(cpn)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // ---------------------------------------------------------------------------------------------
  // the stage's real-number model on pga_ctrl's outputs, fed by a differential tone
  // ---------------------------------------------------------------------------------------------

  localparam real PI     = 3.14159265358979323846;
  localparam real F_TONE = 1.0e6;     // 26 clocks a period
  localparam real VCM    = 0.6;       // input common mode (the model does not use it)
  // the model's defaults: differential output swing vsw_v
  localparam real VSW    = 1.0;

  real vinp = VCM, vinn = VCM;
  wire real voutp, voutn;

  pga_model model (
    .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn),
    .en(en), .dc_rst(dc_rst), .dc_wide(dc_wide), .att(att), .tap(tap), .sec(sec), .cc(cc), .cpn(cpn)
  );

  real tone_amp = 10.0e-3;   // differential peak (V)
  real tone_dc  = 0.0;       // differential dc offset (V)
  real step_ns;              // the model's step
  real vod;                  // voutp - voutn at the last read
  real sn = 0.0, cs = 1.0;   // the tone's sine and cosine at the input the model last took
  real ph;
  longint steps = 0;

  // the least-squares fit's sums over a window, and the window's extremes
  bit  fit_on = 1'b0;
  real f_ss, f_cc, f_sc, f_s, f_c, f_n, f_ys, f_yc, f_y, f_max, f_min;

  // over the whole run: reads with en low at this read and the last (the model has stepped since en
  // fell), those of them in reset, those whose output is not exactly 0, and reads beyond the swing
  int  low_reads = 0, reset_reads = 0, low_bad = 0, swing_bad = 0;
  bit  en_low_before = 1'b0;
  // reads with dc_rst high at this read and the last, and those of them whose integrator state (the
  // model's y, its state s5) is not exactly 0: the hold itself, besides its effect at the output
  int  hold_reads = 0, hold_bad = 0;
  bit  rst_before = 1'b0;

  initial begin
    wait (model.ready);
    step_ns = model.dt * 1e9;
    if ($rtoi(model.dt * 1e12 + 0.5) % 2 != 0 || $abs(model.dt * 1e12 - $rtoi(model.dt * 1e12 + 0.5)) > 1e-6)
      $fatal(1, "ctrl_tb: the model's step must be a whole even number of ps (%g ps)", model.dt * 1e12);
    #(step_ns / 2.0);
    forever begin
      // the model stepped half a step ago, on the input set a step ago
      vod = voutp - voutn;
      if (fit_on) begin
        f_ss += sn * sn; f_cc += cs * cs; f_sc += sn * cs; f_s += sn; f_c += cs; f_n += 1.0;
        f_ys += vod * sn; f_yc += vod * cs; f_y += vod;
        if (vod > f_max) f_max = vod;
        if (vod < f_min) f_min = vod;
      end
      if (en === 1'b0 && en_low_before) begin
        low_reads++;
        if (rst_n === 1'b0) reset_reads++;
        if (voutp != 0.0 || voutn != 0.0) low_bad++;
      end
      en_low_before = en === 1'b0;
      if (dc_rst === 1'b1 && rst_before) begin
        hold_reads++;
        if (model.s5 != 0.0) hold_bad++;
      end
      rst_before = dc_rst === 1'b1;
      if (vod > VSW + 1e-9 || vod < -VSW - 1e-9) swing_bad++;
      // the next input
      steps++;
      ph = 2.0 * PI * F_TONE * step_ns * 1e-9 * steps;
      sn = $sin(ph);
      cs = $cos(ph);
      vinp = VCM + (tone_dc + tone_amp * sn) / 2.0;
      vinn = VCM - (tone_dc + tone_amp * sn) / 2.0;
      #(step_ns);
    end
  end

  int checks   = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // ---------------------------------------------------------------------------------------------
  // expected decodes, from README's port table
  // ---------------------------------------------------------------------------------------------

  // codes above 10 are taken as 10
  function automatic int clamp(input int code);
    return code > 10 ? 10 : code;
  endfunction

  // codes 5 to 10 take taps 0 to 5; codes 0 to 4 take taps 1 to 5 behind the attenuator
  function automatic int tap_of(input int code);
    int c = clamp(code);
    return c >= 5 ? c - 5 : c + 1;
  endfunction

  function automatic bit att_of(input int code);
    return clamp(code) <= 4;
  endfunction

  // least FOA units for taps 0 to 5: 4, 8, 3, 2, 2, 1
  int least_units [6] = '{4, 8, 3, 2, 2, 1};

  // the larger of bw (0 taken as 1) and the least count for the tap
  function automatic int sec_of(input int code, input int units);
    int wanted = units == 0 ? 1 : units;
    int least  = least_units[tap_of(code)];
    return wanted > least ? wanted : least;
  endfunction

  // Miller code: 3 for one unit, else units + 6, at most 15
  function automatic int cc_of(input int code, input int units);
    int s = sec_of(code, units);
    if (s == 1) return 3;
    return s + 6 > 15 ? 15 : s + 6;
  endfunction

  // Cpn code for each tap and section group (1, 2-3, 4-7, 8-14, 15 units), the table as chosen from the
  // cpn_search bench at all five corners (docs/cpn_table.md);
  // -1 marks a group that the tap's least count never reaches
  int cpn_table [6][5] = '{
    '{-1, -1,  0,  8,  8},   // tap 0 (code 5), 4 units at least
    '{-1, -1, -1,  5,  6},   // tap 1 (codes 0 and 6), 8 units at least
    '{-1,  0,  0,  5,  5},   // tap 2 (codes 1 and 7)
    '{-1,  0, 14,  4,  4},   // tap 3 (codes 2 and 8)
    '{-1,  0, 12,  3,  3},   // tap 4 (codes 3 and 9)
    '{ 0,  0,  0,  0,  1}    // tap 5 (codes 4 and 10)
  };

  function automatic int group_of(input int units);
    if (units <= 1)  return 0;
    if (units <= 3)  return 1;
    if (units <= 7)  return 2;
    if (units <= 14) return 3;
    return 4;
  endfunction

  function automatic int cpn_of(input int code, input int units);
    return cpn_table[tap_of(code)][group_of(sec_of(code, units))];
  endfunction

  // ---------------------------------------------------------------------------------------------
  // clocking and a trace of the sequencing outputs, one entry a clock
  // ---------------------------------------------------------------------------------------------

  int cyc = 0;                 // rising edges so far
  bit tr_en      [0:8191];
  bit tr_rst     [0:8191];
  bit tr_wide    [0:8191];
  logic [5:0] tr_tap [0:8191];

  // a rising edge, then a quarter period: the outputs of that edge are read and the inputs may change
  task automatic clocks(input int n);
    repeat (n) begin
      @(posedge clk);
      #(QUARTER);
      cyc++;
      if (cyc > 8191) $fatal(1, "ctrl_tb: trace full");
      tr_en[cyc]   = en;
      tr_rst[cyc]  = dc_rst;
      tr_wide[cyc] = dc_wide;
      tr_tap[cyc]  = tap;
    end
  endtask

  localparam int EN = 0, RST = 1, WIDE = 2;

  function automatic bit trace(input int which, input int i);
    if (which == EN)  return tr_en[i];
    if (which == RST) return tr_rst[i];
    return tr_wide[i];
  endfunction

  // first clock at or after 'from' (up to 'upto') at which the signal reads 'value'; -1 if none
  function automatic int first(input int which, input bit value, input int from, input int upto);
    int i;
    for (i = from; i <= upto; i++)
      if (trace(which, i) == value) return i;
    return -1;
  endfunction

  // clocks for which the signal stays at 'value' from 'from' on (up to 'upto')
  function automatic int run(input int which, input bit value, input int from, input int upto);
    int i;
    i = from;
    while (i <= upto && trace(which, i) == value) i++;
    return i - from;
  endfunction

  // all of dc_rst, dc_wide stay 0 while en is 0, and never both 1, over clocks a to b
  task automatic check_exclusive(input int a, input int b, input string where);
    int bad = 0;
    for (int i = a; i <= b; i++)
      if ((tr_rst[i] && tr_wide[i]) || (!tr_en[i] && (tr_rst[i] || tr_wide[i]))) bad++;
    check(bad == 0, $sformatf("%s: dc_rst and dc_wide both high, or high without en, on %0d clocks", where, bad));
  endtask

  task automatic check_all_zero(input string where);
    check(en === 1'b0,      $sformatf("%s: en %b, expected 0", where, en));
    check(dc_rst === 1'b0,  $sformatf("%s: dc_rst %b, expected 0", where, dc_rst));
    check(dc_wide === 1'b0, $sformatf("%s: dc_wide %b, expected 0", where, dc_wide));
    check(att === 1'b0,     $sformatf("%s: att %b, expected 0", where, att));
    check(tap === 6'd0,     $sformatf("%s: tap %b, expected 0", where, tap));
    check(sec === 4'd0,     $sformatf("%s: sec %b, expected 0", where, sec));
    check(cc === 4'd0,      $sformatf("%s: cc %b, expected 0", where, cc));
    check(cpn === 4'd0,     $sformatf("%s: cpn %b, expected 0", where, cpn));
  endtask

  task automatic check_word(input int code, input int units, input string where);
    int t = tap_of(code);
    check(att === att_of(code),
          $sformatf("%s: gain %0d bw %0d: att %b, expected %0d", where, code, units, att, att_of(code)));
    check(tap === 6'(1 << t),
          $sformatf("%s: gain %0d bw %0d: tap %b, expected tap %0d one-hot", where, code, units, tap, t));
    check(sec === 4'(sec_of(code, units)),
          $sformatf("%s: gain %0d bw %0d: sec %0d, expected %0d", where, code, units, sec, sec_of(code, units)));
    check(cc === 4'(cc_of(code, units)),
          $sformatf("%s: gain %0d bw %0d: cc %0d, expected %0d", where, code, units, cc, cc_of(code, units)));
    check(cpn_of(code, units) >= 0 && cpn === 4'(cpn_of(code, units)),
          $sformatf("%s: gain %0d bw %0d: cpn %0d, expected %0d", where, code, units, cpn, cpn_of(code, units)));
  endtask

  // rx_en from low to high with wide_cnt w: en after the synchroniser, dc_rst for the power-up count,
  // then dc_wide for w clocks (none for w = 0), then the narrow phase. Returns the clock of the last
  // wide clock (or the last dc_rst clock when w = 0)
  task automatic power_up(input int w, input string where, output int last);
    int rise, en_at, rst_at, rst_len, wide_at, wide_len, span;
    wide_cnt = 8'(w);
    rx_en    = 1'b1;
    rise     = cyc;                         // rx_en rose after this clock
    span     = EN_DELAY + RST_CLOCKS + w + 12;
    clocks(span);
    en_at   = first(EN, 1, rise + 1, cyc);
    check(en_at == rise + EN_DELAY,
          $sformatf("%s: en rose %0d clocks after rx_en, expected %0d", where, en_at - rise, EN_DELAY));
    check(run(EN, 1, en_at, cyc) == cyc - en_at + 1, $sformatf("%s: en fell with rx_en high", where));
    rst_at  = first(RST, 1, rise + 1, cyc);
    check(rst_at == en_at, $sformatf("%s: dc_rst rose at clock %0d, en at %0d; expected together", where, rst_at - rise, en_at - rise));
    rst_len = run(RST, 1, rst_at, cyc);
    check(rst_len == RST_CLOCKS, $sformatf("%s: dc_rst high for %0d clocks, expected %0d", where, rst_len, RST_CLOCKS));
    if (w == 0) begin
      check(first(WIDE, 1, rise + 1, cyc) == -1, $sformatf("%s: dc_wide rose with wide_cnt 0", where));
      last = rst_at + rst_len - 1;
    end else begin
      wide_at  = first(WIDE, 1, rise + 1, cyc);
      check(wide_at == rst_at + rst_len,
            $sformatf("%s: dc_wide rose %0d clocks after dc_rst fell, expected at once", where, wide_at - (rst_at + rst_len)));
      wide_len = run(WIDE, 1, wide_at, cyc);
      check(wide_len == w, $sformatf("%s: dc_wide high for %0d clocks, expected wide_cnt %0d", where, wide_len, w));
      last = wide_at + wide_len - 1;
    end
    // the narrow phase: en alone until the end of the span
    check(run(RST, 0, last + 1, cyc) == cyc - last && run(WIDE, 0, last + 1, cyc) == cyc - last,
          $sformatf("%s: dc_rst or dc_wide high in the narrow phase", where));
    check_exclusive(rise + 1, cyc, where);
  endtask

  // rx_en low until en, dc_rst and dc_wide are all 0
  task automatic power_down(input string where);
    int fall, en_off;
    rx_en = 1'b0;
    fall  = cyc;
    clocks(EN_DELAY + 2);
    en_off = first(EN, 0, fall + 1, cyc);
    check(en_off == fall + EN_DELAY,
          $sformatf("%s: en fell %0d clocks after rx_en, expected %0d", where, en_off - fall, EN_DELAY));
    check(tr_rst[cyc] == 0 && tr_wide[cyc] == 0, $sformatf("%s: dc_rst or dc_wide left high with en low", where));
    check_exclusive(fall + 1, cyc, where);
  endtask

  // determinant of a 3 x 3 matrix, for the least-squares fit
  function automatic real det3(input real a11, a12, a13, a21, a22, a23, a31, a32, a33);
    return a11 * (a22 * a33 - a23 * a32) - a12 * (a21 * a33 - a23 * a31) + a13 * (a21 * a32 - a22 * a31);
  endfunction

  // the model's output over n clocks, fitted with P sin + Q cos + R of the tone: gain in dB (of the
  // tone's amplitude; -200 with no tone), offset (R) and the extremes, in V
  task automatic fit(input int n, output real gain_db, output real offset, output real vmax, output real vmin);
    real d, p, q, mag;
    f_ss = 0; f_cc = 0; f_sc = 0; f_s = 0; f_c = 0; f_n = 0; f_ys = 0; f_yc = 0; f_y = 0;
    f_max = -1e9;
    f_min = 1e9;
    fit_on = 1'b1;
    clocks(n);
    fit_on = 1'b0;
    d = det3(f_ss, f_sc, f_s, f_sc, f_cc, f_c, f_s, f_c, f_n);
    p = det3(f_ys, f_sc, f_s, f_yc, f_cc, f_c, f_y, f_c, f_n) / d;
    q = det3(f_ss, f_ys, f_s, f_sc, f_yc, f_c, f_s, f_y, f_n) / d;
    offset = det3(f_ss, f_sc, f_ys, f_sc, f_cc, f_yc, f_s, f_c, f_y) / d;
    mag = $sqrt(p * p + q * q);
    gain_db = (tone_amp > 0.0 && mag > 0.0) ? 20.0 * $log10(mag / tone_amp) : -200.0;
    vmax = f_max;
    vmin = f_min;
  endtask

  // the model's gain of the tone in the narrow phase against 2 dB a code (codes above 10 as 10), within
  // GAIN_TOL_DB: at the full setting (bw 15) the model's defaults give 2k dB within 0.05 dB at 1 MHz
  // (tb_model +mode=resp: -0.01, 9.99 and 19.98 dB at codes 0, 5 and 10; Rp and A0 take 0.05 dB at dc),
  // while a wrong tap is 2 dB off and a wrong attenuator 12 dB: +-0.5 dB holds the first and fails the others
  localparam real GAIN_TOL_DB = 0.5;

  task automatic check_gain(input real gain_db, input int code, input string where);
    real want = 2.0 * clamp(code);
    check(gain_db > want - GAIN_TOL_DB && gain_db < want + GAIN_TOL_DB,
          $sformatf("model, %s: gain %.3f dB at code %0d, expected %.1f +- %.1f dB", where, gain_db, code, want, GAIN_TOL_DB));
  endtask

  // ---------------------------------------------------------------------------------------------

  int model_codes [3] = '{5, 0, 12};
  int model_last = 10;

  initial begin
    int last, step_at, tap_at, wide_at, wide_len, since, en_at;
    real g, off, off_rst, off_wide, vmax, vmin;

    // ---- reset: every output 0 with the inputs active and the clock running
    rst_n    = 1'b0;
    rx_en    = 1'b1;
    gain     = 4'd7;
    bw       = 4'd5;
    wide_cnt = 8'd20;
    clocks(4);
    check_all_zero("in reset, inputs active");

    // ---- release with rx_en already high: the synchroniser starts from 0
    rst_n = 1'b1;
    since = cyc;
    clocks(EN_DELAY + 1);
    en_at = first(EN, 1, since + 1, cyc);
    check(en_at == since + EN_DELAY,
          $sformatf("release with rx_en high: en rose %0d clocks after the release, expected %0d", en_at - since, EN_DELAY));
    check_word(7, 5, "after release");

    // ---- asynchronous reset between edges: the outputs fall at once, before the next edge
    rst_n = 1'b0;
    #(1);
    check_all_zero("reset asserted between edges");
    clocks(2);
    check_all_zero("reset held, two clocks");
    rx_en = 1'b0;
    clocks(1);
    rst_n = 1'b1;
    clocks(3);
    check(en === 1'b0, "out of reset with rx_en low: en high");
    check(dc_rst === 1'b0 && dc_wide === 1'b0, "out of reset with rx_en low: dc_rst or dc_wide high");
    // the decodes follow the inputs while en is 0
    check_word(7, 5, "out of reset, rx_en low");

    // ---- power-up with the sequenced benches' wide_cnt, then the narrow phase
    gain = 4'd10;
    bw   = 4'd15;
    clocks(1);
    power_up(160, "power-up, wide_cnt 160", last);
    check_word(10, 15, "narrow phase");

    // ---- a gain step in the narrow phase: the tap moves at the next edge, then dc_wide for wide_cnt clocks
    gain = 4'd7;
    step_at = cyc;
    clocks(160 + 10);
    tap_at = step_at + 1;
    check(tr_tap[tap_at] === 6'b000100 && tr_tap[step_at] === 6'b100000,
          $sformatf("gain step 10 to 7: tap %b then %b, expected 100000 then 000100 at the next edge", tr_tap[step_at], tr_tap[tap_at]));
    wide_at = first(WIDE, 1, step_at + 1, cyc);
    check(wide_at == tap_at + 1,
          $sformatf("gain step 10 to 7: dc_wide rose %0d clocks after the step, expected 2", wide_at - step_at));
    wide_len = run(WIDE, 1, wide_at, cyc);
    check(wide_len == 160, $sformatf("gain step 10 to 7: dc_wide high for %0d clocks, expected 160", wide_len));
    check(first(RST, 1, step_at + 1, cyc) == -1, "gain step 10 to 7: dc_rst rose");
    check(run(EN, 1, step_at + 1, cyc) == cyc - step_at, "gain step 10 to 7: en fell");
    check_word(7, 15, "after the gain step");

    // ---- a gain step in the middle of the wide phase restarts its count
    gain = 4'd3;
    step_at = cyc;
    clocks(40);
    check(tr_wide[cyc] === 1'b1, "second step: no wide phase");
    gain = 4'd4;                                 // 40 clocks into the wide phase
    step_at = cyc;
    clocks(160 + 10);
    // dc_wide has been high since 38 clocks before this step; it now runs wide_cnt clocks from the restart
    check(first(WIDE, 0, step_at - 38, cyc) == step_at + 1 + 160 + 1,
          $sformatf("step in the wide phase: dc_wide fell %0d clocks after the step, expected 162", first(WIDE, 0, step_at - 38, cyc) - step_at));
    check(run(WIDE, 1, step_at - 38, step_at + 161) == 200,
          "step in the wide phase: dc_wide dropped before the restarted count ended");
    check_word(4, 15, "after a step in the wide phase");

    // ---- gain codes that clamp to the same code are no step: 10, 11, 15, 12 give no wide phase
    gain = 4'd10;
    clocks(170);                                  // a real step (4 to 10): its wide phase ends
    check(tr_wide[cyc] === 1'b0, "step 4 to 10: wide phase still on after 170 clocks");
    step_at = cyc;
    gain = 4'd11;
    clocks(3);
    gain = 4'd15;
    clocks(3);
    gain = 4'd12;
    clocks(3);
    check(first(WIDE, 1, step_at + 1, cyc) == -1, "gain 10 to 11, 15 and 12: dc_wide rose for codes clamped to 10");
    check_word(12, 15, "gain 12");

    // ---- a bw change alone is no gain step
    step_at = cyc;
    bw   = 4'd2;
    clocks(4);
    check(first(WIDE, 1, step_at + 1, cyc) == -1, "bw change: dc_wide rose");
    check_word(12, 2, "bw 2");

    // ---- rx_en dropping: from the narrow phase, then in the middle of power-up and of the wide phase
    power_down("rx_en low in the narrow phase");
    clocks(5);
    check_word(12, 2, "rx_en low");
    wide_cnt = 8'd30;
    rx_en = 1'b1;
    since = cyc;
    clocks(EN_DELAY + 30);                        // 30 clocks into power-up
    check(tr_rst[cyc] === 1'b1, "mid power-up: dc_rst low");
    power_down("rx_en low in power-up");
    check(first(WIDE, 1, since + 1, cyc) == -1, "rx_en low in power-up: dc_wide rose");
    clocks(3);
    power_up(30, "power-up after an interrupted one", last);
    gain = 4'd1;                                  // into a wide phase, then rx_en low within it
    clocks(10);
    check(tr_wide[cyc] === 1'b1, "before dropping rx_en in the wide phase: dc_wide low");
    power_down("rx_en low in the wide phase");
    clocks(3);
    power_up(30, "power-up after an interrupted wide phase", last);

    // ---- rx_en glitches. High for less than a clock, between edges: not seen
    power_down("before the glitches");
    clocks(3);
    since = cyc;
    #(2.0);
    rx_en = 1'b1;
    #(5.0);
    rx_en = 1'b0;
    clocks(EN_DELAY + 5);
    check(first(EN, 1, since + 1, cyc) == -1, "rx_en pulse of 5 ns between edges: en rose");
    // high for one clock, across one edge: the synchroniser passes it as one clock of en and dc_rst,
    // and nothing is left of the sequence
    since = cyc;
    rx_en = 1'b1;
    clocks(1);
    rx_en = 1'b0;
    clocks(EN_DELAY + 5);
    en_at = first(EN, 1, since + 1, cyc);
    check(en_at == since + EN_DELAY && run(EN, 1, en_at, cyc) == 1,
          $sformatf("one-clock rx_en glitch: en from clock %0d for %0d clocks, expected clock %0d for 1",
                    en_at - since, run(EN, 1, en_at, cyc), EN_DELAY));
    check(first(RST, 1, since + 1, cyc) == en_at && run(RST, 1, en_at, cyc) == 1,
          "one-clock rx_en glitch: dc_rst not one clock with en");
    check(first(WIDE, 1, since + 1, cyc) == -1, "one-clock rx_en glitch: dc_wide rose");
    check_exclusive(since + 1, cyc, "one-clock rx_en glitch");
    // the next enable runs the whole power-up count
    power_up(8, "power-up after a one-clock glitch", last);
    // rx_en low for one clock in the narrow phase: en drops for one clock, and power-up starts again
    since = cyc;
    rx_en = 1'b0;
    clocks(1);
    rx_en = 1'b1;
    clocks(EN_DELAY + RST_CLOCKS + 8 + 5);
    check(first(EN, 0, since + 1, cyc) == since + EN_DELAY && run(EN, 0, since + EN_DELAY, cyc) == 1,
          "one-clock rx_en drop: en not low for one clock after the synchroniser");
    check(run(RST, 1, since + EN_DELAY + 1, cyc) == RST_CLOCKS,
          $sformatf("one-clock rx_en drop: dc_rst for %0d clocks after it, expected %0d",
                    run(RST, 1, since + EN_DELAY + 1, cyc), RST_CLOCKS));
    check(run(WIDE, 1, since + EN_DELAY + 1 + RST_CLOCKS, cyc) == 8,
          "one-clock rx_en drop: no full wide phase after the new power-up");

    // ---- wide_cnt at its ends: 0 (no wide phase, also on a gain step), 1 and 255
    power_down("before wide_cnt 0");
    clocks(2);
    power_up(0, "power-up, wide_cnt 0", last);
    step_at = cyc;
    gain = 4'd9;
    clocks(10);
    check(first(WIDE, 1, step_at + 1, cyc) == -1, "gain step with wide_cnt 0: dc_wide rose");
    check(first(RST, 1, step_at + 1, cyc) == -1, "gain step with wide_cnt 0: dc_rst rose");
    power_down("before wide_cnt 1");
    clocks(2);
    power_up(1, "power-up, wide_cnt 1", last);
    step_at = cyc;
    gain = 4'd8;
    clocks(6);
    wide_at = first(WIDE, 1, step_at + 1, cyc);
    check(wide_at == step_at + 2 && run(WIDE, 1, wide_at, cyc) == 1,
          "gain step with wide_cnt 1: dc_wide not one clock, two edges after the step");
    power_down("before wide_cnt 255");
    clocks(2);
    power_up(255, "power-up, wide_cnt 255", last);

    // ---- a gain step during power-up: the power-up count and the wide phase after it stand
    power_down("before a step in power-up");
    clocks(2);
    wide_cnt = 8'd16;
    rx_en    = 1'b1;
    since   = cyc;
    clocks(20);
    gain = 4'd2;
    clocks(EN_DELAY + RST_CLOCKS + 16 + 10 - 20);
    en_at = first(EN, 1, since + 1, cyc);
    check(run(RST, 1, en_at, cyc) == RST_CLOCKS,
          $sformatf("gain step in power-up: dc_rst for %0d clocks, expected %0d", run(RST, 1, en_at, cyc), RST_CLOCKS));
    check(run(WIDE, 1, en_at + RST_CLOCKS, cyc) == 16,
          $sformatf("gain step in power-up: dc_wide for %0d clocks, expected 16", run(WIDE, 1, en_at + RST_CLOCKS, cyc)));
    check_word(2, 2, "after a step in power-up");

    // ---- every gain code (0 to 15) at every bw (0 to 15): att, one-hot tap, sections, Cc and Cpn
    wide_cnt = 8'd0;
    for (int code = 0; code < 16; code++) begin
      for (int units = 0; units < 16; units++) begin
        gain = 4'(code);
        bw   = 4'(units);
        clocks(1);
        check_word(code, units, "decode");
        check($onehot(tap), $sformatf("decode: gain %0d bw %0d: tap %b not one-hot", code, units, tap));
      end
    end

    // ---- reset in the narrow phase: everything to 0 at once and while it is held
    clocks(2);
    check(en === 1'b1, "before the last reset: en low");
    rst_n = 1'b0;
    #(1);
    check_all_zero("reset in the narrow phase");
    clocks(3);
    check_all_zero("reset held in the narrow phase");

    // =============================================================================================
    // pga_ctrl and the model together (the tone, 10 mV at 1 MHz, has run since time 0)
    // =============================================================================================
    check(voutp == 0.0 && voutn == 0.0, $sformatf("model in reset: output %g, %g V, expected exactly 0", voutp, voutn));

    // ---- power-up at 20 dB, full setting: the tone passes while dc_rst holds the integrator
    gain     = 4'd10;
    bw       = 4'd15;
    wide_cnt = 8'd160;
    rx_en    = 1'b1;
    clocks(1);
    rst_n = 1'b1;
    since = cyc;
    clocks(EN_DELAY);
    en_at = cyc;
    check(tr_en[en_at] === 1'b1 && tr_rst[en_at] === 1'b1, "model power-up: en and dc_rst not high");
    // the signal path's own settling from the cleared states (-3 dB at 12.9 MHz at the full setting,
    // 20 dB: about 0.1 us) is over after 14 clocks (0.54 us); then two periods inside the count
    clocks(14);
    fit(52, g, off, vmax, vmin);
    check(run(RST, 1, en_at, cyc) == cyc - en_at + 1, "model power-up: dc_rst fell inside the power-up count");
    check_gain(g, 10, "in the power-up count (dc_rst)");
    $display("model_gain_rst_db = %.2f", g);
    // through the wide phase into the narrow phase, one period to settle, four periods fitted
    clocks(RST_CLOCKS + 160 - (cyc - en_at) + 26);
    check(tr_wide[cyc] === 1'b0 && tr_rst[cyc] === 1'b0 && run(WIDE, 1, en_at + RST_CLOCKS, cyc) == 160,
          "model power-up: not in the narrow phase after 160 wide clocks");
    fit(104, g, off, vmax, vmin);
    check_gain(g, 10, "narrow phase");
    $display("model_gain10_db = %.2f", g);

    // ---- gain steps 10 to 5, 5 to 0 and 0 to 12: the wide phase again, the new gain within a period
    foreach (model_codes[i]) begin
      int code;
      real g_before;
      code = model_codes[i];
      fit(26, g_before, off, vmax, vmin);             // the last period before the step
      gain = 4'(code);
      step_at = cyc;
      clocks(26);                                      // one period: the tap moves and the output follows
      fit(26, g, off, vmax, vmin);                     // the second period after the step
      check(tr_wide[cyc] === 1'b1 && run(WIDE, 1, step_at + 2, cyc) == cyc - step_at - 1,
            $sformatf("model, gain step to %0d: dc_wide not high from the step on", code));
      check_gain(g, code, $sformatf("the period after the step to code %0d, in the wide phase", code));
      check(g - g_before > 2.0 * (clamp(code) - model_last) - 2.0 * GAIN_TOL_DB &&
            g - g_before < 2.0 * (clamp(code) - model_last) + 2.0 * GAIN_TOL_DB,
            $sformatf("model, gain step %0d to %0d: the gain moved %.3f dB", model_last, code, g - g_before));
      clocks(160 + 2 - (cyc - step_at) + 26);          // out of the wide phase, one period to settle
      check(tr_wide[cyc] === 1'b0 && run(WIDE, 1, step_at + 2, cyc) == 160,
            $sformatf("model, gain step to %0d: the wide phase not 160 clocks", code));
      fit(104, g, off, vmax, vmin);
      check_gain(g, code, "narrow phase");
      $display("model_gain%0d_db = %.2f", code, g);
      model_last = clamp(code);
    end

    // ---- an oversized tone: 0.5 V in at 20 dB would be 5 V out; the output clips at the swing
    tone_amp = 0.5;
    clocks(26);
    fit(52, g, off, vmax, vmin);
    check(vmax > VSW - 1e-9 && vmax < VSW + 1e-9 && vmin > -VSW - 1e-9 && vmin < -VSW + 1e-9,
          $sformatf("model, oversized tone: output from %.6f to %.6f V, expected clipped at +-%.1f V", vmin, vmax, VSW));
    $display("model_clip_max_v = %.4f", vmax);
    $display("model_clip_min_v = %.4f", vmin);
    tone_amp = 10.0e-3;

    // ---- rx_en low: the output exactly 0
    power_down("model: rx_en low");
    clocks(1);
    check(voutp == 0.0 && voutn == 0.0, $sformatf("model with en low: output %g, %g V, expected exactly 0", voutp, voutn));

    // ---- a dc input offset of 5 mV, no tone: passed at the dc gain (19.95 dB at the defaults) while
    // dc_rst holds the integrator, within the tone's +-0.5 dB (unheld, the narrow loop's 9.8 kHz corner
    // would take 0.9 dB of it within the count), then removed by the wide phase. The loop's corner
    // Gm_dc Rb / (2 pi Ri Ci) is 196 kHz wide and 9.8 kHz narrow at the defaults (any tap), so 160 wide
    // clocks (6.15 us, 7.6 time constants) leave 5e-4 of it. Limit: 1% of the held offset at the end of
    // the wide phase and in the narrow phase
    tone_amp = 0.0;
    tone_dc  = 5.0e-3;
    clocks(2);
    rx_en = 1'b1;
    since = cyc;
    clocks(EN_DELAY);
    en_at = cyc;
    clocks(26);
    fit(39, g, off_rst, vmax, vmin);
    check(run(RST, 1, en_at, cyc) == cyc - en_at + 1, "model dc offset: dc_rst fell inside the power-up count");
    check(off_rst / tone_dc > $pow(10.0, (20.0 - GAIN_TOL_DB) / 20.0) && off_rst / tone_dc < $pow(10.0, (20.0 + GAIN_TOL_DB) / 20.0),
          $sformatf("model dc offset, dc_rst: %.3f mV out for 5 mV in, expected 20 +- %.1f dB", off_rst * 1e3, GAIN_TOL_DB));
    $display("model_offset_rst_mv = %.3f", off_rst * 1e3);
    clocks(RST_CLOCKS + 160 - 1 - 26 - (cyc - en_at));
    fit(26, g, off_wide, vmax, vmin);                  // the wide phase's last period
    check(run(WIDE, 1, en_at + RST_CLOCKS, cyc) == cyc - en_at - RST_CLOCKS + 1, "model dc offset: not in the wide phase");
    check(off_wide < 0.01 * off_rst && off_wide > -0.01 * off_rst,
          $sformatf("model dc offset, end of the wide phase: %.4f mV, expected within 1%% of %.3f mV", off_wide * 1e3, off_rst * 1e3));
    $display("model_offset_wide_mv = %.4f", off_wide * 1e3);
    clocks(26);
    fit(52, g, off, vmax, vmin);
    check(tr_wide[cyc] === 1'b0 && tr_rst[cyc] === 1'b0, "model dc offset: not in the narrow phase");
    check(off < 0.01 * off_rst && off > -0.01 * off_rst,
          $sformatf("model dc offset, narrow phase: %.4f mV, expected within 1%% of %.3f mV", off * 1e3, off_rst * 1e3));
    $display("model_offset_narrow_mv = %.4f", off * 1e3);
    tone_dc  = 0.0;
    tone_amp = 10.0e-3;

    // ---- over the whole run: exactly 0 with en low (in reset and after rx_en fell), within the swing
    check(reset_reads > 0 && low_reads > reset_reads && low_bad == 0,
          $sformatf("model: output not exactly 0 on %0d of %0d reads with en low (%0d in reset)", low_bad, low_reads, reset_reads));
    check(swing_bad == 0, $sformatf("model: output beyond +-%.1f V on %0d reads", VSW, swing_bad));
    check(hold_reads > 0 && hold_bad == 0,
          $sformatf("model: integrator not held on %0d of %0d reads with dc_rst high", hold_bad, hold_reads));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hang stops the run without figures
  initial begin
    #(PERIOD * 20000);
    $display("ctrl_tb: timed out");
    $fatal(1);
  end

endmodule
