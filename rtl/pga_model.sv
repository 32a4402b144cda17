`timescale 1ns / 1fs

// pga_model: real-number model of the gain stage (Icarus 13, iverilog -g2012).
//
// Ports: the control inputs are named as pga_ctrl's outputs, so that a bench wires the two directly.
// The signal is a real differential pair: vod = vinp - vinn in, voutp/voutn = vocm +- vout/2 out, where
// vout is the differential output (volts). The input common mode is not modelled.
//
// Signal path, as a differential half-circuit with the differential voltages (the architecture document,
// section 1, "Signal path and the technique"):
//
//   OTA:        i_in = -Gm * k_att * vod           k_att = att_gain when att = 1, else 1;
//               (with tgm > 0 the OTA's current lags: tgm * di/dt = -Gm * k_att * vod - i)
//   node P:     Cp dvP/dt = i_in + i_dc - vP/Rp - (vP - vX)/Ra          Cp = cp0 + sum of cpn_bitK over the bits on
//   node X:     (Cx + Cb) dvX/dt = (vP - vX)/Ra - (vX - vout)/Rb + Cb dvout/dt
//   FOA:        A(s) = A0 / ((1 + s/wa)(1 + s/p2)), wa = wu/A0:
//               du/dt = wa (-A0 vX - u),   dvout/dt = p2 (u - vout)      (p2 = 0: none, vout = u)
//   offset loop: dy/dt = vout / (Ri Ci),  i_dc = Gm_dc * y;  y held at 0 while dc_rst
//               f_hp = Gm_dc Rb / (2 pi Ri Ci); Ri = ri_narrow, or ri_wide(tap) while dc_wide
//
// With one pole (p2 = 0), Cx = Cb = 0, Rp and A0 infinite and no offset loop this is
//   H(s) = vout/vod = Gm Rb / (1 + s (1/wu + Cp Ra) + s^2 Cp (Ra + Rb)/wu)
// and with Cx and p2 the fourth-order denominator of the architecture document, section 1; boost peaking
// comes out of the resonance of Cp with the inductive input of the FOA's feedback network.
//
// Settings, from the block-run parameters at the full setting (15 units, Miller code 15):
//   Ra, Rb:  measured per tap (ra0..ra5, rb0..rb5)
//   wu:      wu(n, cc) = wu_full * (n/15)^fu_exp * 16/(cc + 1)  (gm1 of n units over cc + 1 Miller units)
//   p2, A0:  p2(n) = p2_full * (n/15)^fp2_exp,  A0(n) = A0_full * (n/15)^a0_exp
//   Ri wide: geometric between its measured values at taps 0 and 5, as the wide string is tapped with Rb
// n = sec (units 1:2:4:8). The output clips at +-vsw (the differential swing the FOA reaches): the FOA's
// states u and vout are held within it. en = 0, tap = 0 or sec = 0: no output (voutp = voutn = 0) and the
// states are cleared.
//
// Discretisation: exact zero-order hold at a fixed step dt: x[k+1] = Ad x[k] + Bd vod[k], with
// Ad = exp(A dt), Bd = int_0^dt exp(A t) dt B, both from the exponential of the augmented matrix
// [[A, B], [0, 0]] dt (scaling and squaring, Taylor series). The input is sampled once a step.
// tests/test_model.py shows the step is small enough (dt and dt/4 give the same bandwidth).
//
// Parameters: "name value" lines (value in the unit its name ends with, '#' starts a comment) from the
// file named by +params=FILE; names not given keep the defaults below (the worked point of the
// architecture document, section 1); +dt_ps=PS overrides the step. An unknown name, a line that is not
// "name number", or a file that cannot be read is fatal.

module pga_model (
  input  real        vinp,
  input  real        vinn,
  output real        voutp,
  output real        voutn,
  input  logic       en,
  input  logic       dc_rst,
  input  logic       dc_wide,
  input  logic       att,
  input  logic [5:0] tap,
  input  logic [3:0] sec,
  input  logic [3:0] cc,
  input  logic [3:0] cpn
);

  localparam real PI = 3.14159265358979323846;
  localparam int N = 6;                   // states: i, vP, vX, u, vout, y
  localparam int I_OTA = 0, I_P = 1, I_X = 2, I_U = 3, I_OUT = 4, I_Y = 5;

  // ---- parameters, with their defaults ----
  real gm_ms = 0.5;           // OTA half-circuit transconductance
  real att_gain = 0.2512;     // input attenuator (codes 0 to 4)
  real tgm_ns = 0.0;          // OTA current's time constant (0: none)
  real rp_mohm = 2.4;         // OTA output resistance at P, per side
  real cp0_ff = 700.0;        // whole capacitance at P with cpn = 0 (OTA, string, Cpn base, wires)
  real cpn_bit_ff [0:3];      // capacitance at P that each Cpn bit adds (binary units, 100 fF each)
  real ra_kohm [0:5];         // string from P to X, entry switch included, per tap
  real rb_kohm [0:5];         // string from X to the output, per tap
  real cx_ff = 150.0;         // capacitance at X to ground (FOA inputs, string, sense switch, wires)
  real cb_ff = 0.0;           // lead capacitor X to the output
  real a0_db = 60.0;          // FOA dc gain, full setting
  real fu_mhz = 25.0;         // FOA unity-gain frequency wu/2pi, full setting
  real fp2_mhz = 150.0;       // FOA second pole, full setting (0: none)
  real fu_exp = 1.0;          // wu's exponent of the section count
  real fp2_exp = 1.0;         // p2's exponent of the section count
  real a0_exp = 0.0;          // A0's exponent of the section count
  real gmdc_us = 80.0;        // offset loop's Gm_dc, half-circuit (0: no offset loop)
  real ri_narrow_mohm = 2.6;  // integrator input resistance, narrow path
  real ri_wide0_kohm = 41.0;  // integrator input resistance, wide path, tap 0
  real ri_wide5_kohm = 130.0; // integrator input resistance, wide path, tap 5
  real ci_pf = 10.0;          // integrator capacitor
  real vsw_v = 1.0;           // differential output swing, peak
  real vocm_v = 0.6;          // output common mode
  real dt_ps = 500.0;         // time step

  // ---- state space ----
  real a [0:N-1][0:N-1];
  real b [0:N-1];
  real ad [0:N-1][0:N-1];
  real bd [0:N-1];
  real m [0:N][0:N];          // augmented matrix and its exponential
  real e [0:N][0:N];
  real t1 [0:N][0:N];
  real t2 [0:N][0:N];

  // settings of the present control word, for benches and records
  real gain_dc;               // |vout/vod| of the nodal model at dc without the offset loop
  real ra, rb, cp, cx, cb, rp, gm, katt, tgm, a0, wu, wa, p2, ri, ci, gmdc, vsw, dt;
  int  tap_index, units;
  // Ad and Bd as scalars for the step (Icarus reads scalars about ten times faster than array entries)
  real k00, k01, k02, k10, k11, k12, k20, k21, k22, k30, k31, k32, k40, k41, k42, k50, k51, k52;
  real k03, k04, k05, k13, k14, k15, k23, k24, k25, k33, k34, k35, k43, k44, k45, k53, k54, k55;
  real h0, h1, h2, h3, h4, h5;
  real s0, s1, s2, s3, s4, s5, n0, n1, n2, n3, n4, n5;
  bit  active, hold, ready;

  // ---- parameter file ----
  function automatic bit set_param(input string name, input real v);
    set_param = 1;
    if (name == "gm_ms") gm_ms = v;
    else if (name == "att_gain") att_gain = v;
    else if (name == "tgm_ns") tgm_ns = v;
    else if (name == "rp_mohm") rp_mohm = v;
    else if (name == "cp0_ff") cp0_ff = v;
    else if (name == "cpn_bit0_ff") cpn_bit_ff[0] = v;
    else if (name == "cpn_bit1_ff") cpn_bit_ff[1] = v;
    else if (name == "cpn_bit2_ff") cpn_bit_ff[2] = v;
    else if (name == "cpn_bit3_ff") cpn_bit_ff[3] = v;
    else if (name == "ra0_kohm") ra_kohm[0] = v;
    else if (name == "ra1_kohm") ra_kohm[1] = v;
    else if (name == "ra2_kohm") ra_kohm[2] = v;
    else if (name == "ra3_kohm") ra_kohm[3] = v;
    else if (name == "ra4_kohm") ra_kohm[4] = v;
    else if (name == "ra5_kohm") ra_kohm[5] = v;
    else if (name == "rb0_kohm") rb_kohm[0] = v;
    else if (name == "rb1_kohm") rb_kohm[1] = v;
    else if (name == "rb2_kohm") rb_kohm[2] = v;
    else if (name == "rb3_kohm") rb_kohm[3] = v;
    else if (name == "rb4_kohm") rb_kohm[4] = v;
    else if (name == "rb5_kohm") rb_kohm[5] = v;
    else if (name == "cx_ff") cx_ff = v;
    else if (name == "cb_ff") cb_ff = v;
    else if (name == "a0_db") a0_db = v;
    else if (name == "fu_mhz") fu_mhz = v;
    else if (name == "fp2_mhz") fp2_mhz = v;
    else if (name == "fu_exp") fu_exp = v;
    else if (name == "fp2_exp") fp2_exp = v;
    else if (name == "a0_exp") a0_exp = v;
    else if (name == "gmdc_us") gmdc_us = v;
    else if (name == "ri_narrow_mohm") ri_narrow_mohm = v;
    else if (name == "ri_wide0_kohm") ri_wide0_kohm = v;
    else if (name == "ri_wide5_kohm") ri_wide5_kohm = v;
    else if (name == "ci_pf") ci_pf = v;
    else if (name == "vsw_v") vsw_v = v;
    else if (name == "vocm_v") vocm_v = v;
    else if (name == "dt_ps") dt_ps = v;
    else set_param = 0;
  endfunction

  task automatic read_params();
    string path, line, name, rest;
    int fd, count, number;
    real v;
    if (!$value$plusargs("params=%s", path)) return;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pga_model: cannot read the parameter file %s", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      name = "";
      count = $sscanf(line, "%s %f %s", name, v, rest);
      if (count <= 0 && name == "") continue;
      if (count != 2)
        $fatal(1, "pga_model: %s line %0d: not \"name number\": %s", path, number, line);
      if (v != v || v > 1e300 || v < -1e300)
        $fatal(1, "pga_model: %s line %0d: %s is not a finite number", path, number, name);
      if (!set_param(name, v))
        $fatal(1, "pga_model: %s line %0d: unknown parameter %s", path, number, name);
    end
    $fclose(fd);
  endtask

  task automatic check_params();
    for (int k = 0; k < 6; k++)
      if (ra_kohm[k] <= 0 || rb_kohm[k] <= 0) $fatal(1, "pga_model: ra and rb must be positive (tap %0d)", k);
    if (gm_ms <= 0 || att_gain <= 0 || rp_mohm <= 0 || cp0_ff <= 0 || cpn_bit_ff[0] < 0 || cpn_bit_ff[1] < 0 || cpn_bit_ff[2] < 0 || cpn_bit_ff[3] < 0 || cx_ff < 0 || cb_ff < 0
        || fu_mhz <= 0 || fp2_mhz < 0 || gmdc_us < 0 || ri_narrow_mohm <= 0 || ri_wide0_kohm <= 0
        || ri_wide5_kohm <= 0 || ci_pf <= 0 || vsw_v <= 0 || dt_ps <= 0 || tgm_ns < 0)
      $fatal(1, "pga_model: a parameter is out of its range (a resistance, capacitance, frequency or step <= 0)");
  endtask

  // ---- settings from the control word ----
  task automatic settings();
    real n;
    tap_index = -1;
    for (int k = 0; k < 6; k++) if (tap[k]) tap_index = k;
    units = sec;
    active = en && units > 0 && tap_index >= 0 && $countones(tap) == 1;
    if (tap_index < 0) tap_index = 5;
    n = (units > 0) ? units : 1;
    ra = ra_kohm[tap_index] * 1e3;
    rb = rb_kohm[tap_index] * 1e3;
    cp = cp0_ff;
    for (int k = 0; k < 4; k++) if (cpn[k]) cp += cpn_bit_ff[k];
    cp = cp * 1e-15;
    cx = cx_ff * 1e-15;
    cb = cb_ff * 1e-15;
    rp = rp_mohm * 1e6;
    gm = gm_ms * 1e-3;
    katt = att ? att_gain : 1.0;
    tgm = tgm_ns * 1e-9;
    a0 = $pow(10.0, a0_db / 20.0) * $pow(n / 15.0, a0_exp);
    wu = 2.0 * PI * fu_mhz * 1e6 * $pow(n / 15.0, fu_exp) * 16.0 / (cc + 1.0);
    wa = wu / a0;
    p2 = 2.0 * PI * fp2_mhz * 1e6 * $pow(n / 15.0, fp2_exp);
    ci = ci_pf * 1e-12;
    gmdc = gmdc_us * 1e-6;
    ri = dc_wide ? ri_wide0_kohm * 1e3 * $pow(ri_wide5_kohm / ri_wide0_kohm, tap_index / 5.0)
                 : ri_narrow_mohm * 1e6;
    hold = dc_rst;
    vsw = vsw_v;
    dt = dt_ps * 1e-12;
    // dc gain of the signal path without the offset loop: vout/vod = Gm katt Rb A0/(1 + A0) / (1 + (Ra + Rb/(1+A0))/Rp)
    gain_dc = gm * katt * rb * a0 / (1.0 + a0) / (1.0 + (ra + rb / (1.0 + a0)) / rp);
  endtask

  // ---- the equations: dx = derivative of the states xi for the input vod ----
  real xi [0:N-1];
  real dx [0:N-1];
  task automatic deriv(input real vod);
    real i_in, vx, vout, dvout, i_dc;
    for (int k = 0; k < N; k++) dx[k] = 0.0;
    // OTA
    if (tgm > 0) begin
      dx[I_OTA] = (-gm * katt * vod - xi[I_OTA]) / tgm;
      i_in = xi[I_OTA];
    end else begin
      i_in = -gm * katt * vod;
    end
    // FOA output: the second pole, or none
    vout = (p2 > 0) ? xi[I_OUT] : xi[I_U];
    // X: a node with its capacitance, or the divider of Ra and Rb when it has none
    vx = (cx + cb > 0) ? xi[I_X] : (xi[I_P] * rb + vout * ra) / (ra + rb);
    dx[I_U] = wa * (-a0 * vx - xi[I_U]);
    dvout = (p2 > 0) ? p2 * (xi[I_U] - xi[I_OUT]) : dx[I_U];
    if (p2 > 0) dx[I_OUT] = dvout;
    // offset loop
    i_dc = gmdc * xi[I_Y];
    dx[I_Y] = hold ? 0.0 : vout / (ri * ci);
    // node P
    dx[I_P] = (i_in + i_dc - xi[I_P] / rp - (xi[I_P] - vx) / ra) / cp;
    // node X
    if (cx + cb > 0)
      dx[I_X] = ((xi[I_P] - vx) / ra - (vx - vout) / rb + cb * dvout) / (cx + cb);
  endtask

  // A and B of dx/dt = A x + B vod, column by column from the equations
  task automatic linearise();
    for (int k = 0; k < N; k++) xi[k] = 0.0;
    deriv(1.0);
    for (int r = 0; r < N; r++) b[r] = dx[r];
    for (int c = 0; c < N; c++) begin
      for (int k = 0; k < N; k++) xi[k] = (k == c) ? 1.0 : 0.0;
      deriv(0.0);
      for (int r = 0; r < N; r++) a[r][c] = dx[r];
    end
  endtask

  // e = exp(m): scaling and squaring with an 18-term Taylor series
  task automatic expm();
    real norm, rowsum, scale;
    int squarings;
    norm = 0.0;
    for (int r = 0; r <= N; r++) begin
      rowsum = 0.0;
      for (int c = 0; c <= N; c++) rowsum += (m[r][c] < 0) ? -m[r][c] : m[r][c];
      if (rowsum > norm) norm = rowsum;
    end
    squarings = 0;
    scale = 1.0;
    while (norm * scale > 0.25) begin
      scale = scale / 2.0;
      squarings++;
    end
    for (int r = 0; r <= N; r++)
      for (int c = 0; c <= N; c++) begin
        t1[r][c] = (r == c) ? 1.0 : 0.0;
        e[r][c] = t1[r][c];
      end
    for (int k = 1; k <= 18; k++) begin
      for (int r = 0; r <= N; r++)
        for (int c = 0; c <= N; c++) begin
          t2[r][c] = 0.0;
          for (int j = 0; j <= N; j++) t2[r][c] += t1[r][j] * m[j][c] * scale;
          t2[r][c] = t2[r][c] / k;
        end
      for (int r = 0; r <= N; r++)
        for (int c = 0; c <= N; c++) begin
          t1[r][c] = t2[r][c];
          e[r][c] += t1[r][c];
        end
    end
    repeat (squarings) begin
      for (int r = 0; r <= N; r++)
        for (int c = 0; c <= N; c++) begin
          t2[r][c] = 0.0;
          for (int j = 0; j <= N; j++) t2[r][c] += e[r][j] * e[j][c];
        end
      for (int r = 0; r <= N; r++)
        for (int c = 0; c <= N; c++) e[r][c] = t2[r][c];
    end
  endtask

  // Ad, Bd: exact zero-order hold over dt
  task automatic discretise();
    settings();
    linearise();
    for (int r = 0; r <= N; r++)
      for (int c = 0; c <= N; c++)
        m[r][c] = (r < N && c < N) ? a[r][c] * dt : (r < N && c == N) ? b[r] * dt : 0.0;
    expm();
    for (int r = 0; r < N; r++) begin
      for (int c = 0; c < N; c++) ad[r][c] = e[r][c];
      bd[r] = e[r][N];
    end
    k00 = ad[0][0]; k01 = ad[0][1]; k02 = ad[0][2]; k03 = ad[0][3]; k04 = ad[0][4]; k05 = ad[0][5];
    k10 = ad[1][0]; k11 = ad[1][1]; k12 = ad[1][2]; k13 = ad[1][3]; k14 = ad[1][4]; k15 = ad[1][5];
    k20 = ad[2][0]; k21 = ad[2][1]; k22 = ad[2][2]; k23 = ad[2][3]; k24 = ad[2][4]; k25 = ad[2][5];
    k30 = ad[3][0]; k31 = ad[3][1]; k32 = ad[3][2]; k33 = ad[3][3]; k34 = ad[3][4]; k35 = ad[3][5];
    k40 = ad[4][0]; k41 = ad[4][1]; k42 = ad[4][2]; k43 = ad[4][3]; k44 = ad[4][4]; k45 = ad[4][5];
    k50 = ad[5][0]; k51 = ad[5][1]; k52 = ad[5][2]; k53 = ad[5][3]; k54 = ad[5][4]; k55 = ad[5][5];
    h0 = bd[0]; h1 = bd[1]; h2 = bd[2]; h3 = bd[3]; h4 = bd[4]; h5 = bd[5];
  endtask

  function automatic real clip(input real v, input real limit);
    return (v > limit) ? limit : (v < -limit) ? -limit : v;
  endfunction

  // ---- simulation ----
  real vout;
  initial begin
    for (int k = 0; k < 4; k++) cpn_bit_ff[k] = 100.0 * (1 << k);
    for (int k = 0; k < 6; k++) begin
      rb_kohm[k] = 6.325 * $pow(10.0, k / 10.0);
      ra_kohm[k] = 0.585 * rb_kohm[k];
    end
    read_params();
    // the step alone may also come from +dt_ps=PS (records at a coarser step)
    void'($value$plusargs("dt_ps=%f", dt_ps));
    check_params();
    s0 = 0.0; s1 = 0.0; s2 = 0.0; s3 = 0.0; s4 = 0.0; s5 = 0.0;
    voutp = 0.0;
    voutn = 0.0;
    ready = 0;
    #0;
    discretise();
    ready = 1;
    forever begin
      #(dt * 1e9);
      if (!active) begin
        s0 = 0.0; s1 = 0.0; s2 = 0.0; s3 = 0.0; s4 = 0.0; s5 = 0.0;
        voutp = 0.0;
        voutn = 0.0;
      end else begin
        // x[k+1] = Ad x[k] + Bd vod[k]; states s0..s5 = i, vP, vX, u, vout, y
        n0 = k00 * s0 + k01 * s1 + k02 * s2 + k03 * s3 + k04 * s4 + k05 * s5 + h0 * (vinp - vinn);
        n1 = k10 * s0 + k11 * s1 + k12 * s2 + k13 * s3 + k14 * s4 + k15 * s5 + h1 * (vinp - vinn);
        n2 = k20 * s0 + k21 * s1 + k22 * s2 + k23 * s3 + k24 * s4 + k25 * s5 + h2 * (vinp - vinn);
        n3 = k30 * s0 + k31 * s1 + k32 * s2 + k33 * s3 + k34 * s4 + k35 * s5 + h3 * (vinp - vinn);
        n4 = k40 * s0 + k41 * s1 + k42 * s2 + k43 * s3 + k44 * s4 + k45 * s5 + h4 * (vinp - vinn);
        n5 = k50 * s0 + k51 * s1 + k52 * s2 + k53 * s3 + k54 * s4 + k55 * s5 + h5 * (vinp - vinn);
        s0 = n0; s1 = n1; s2 = n2; s3 = n3; s4 = n4; s5 = n5;
        // the FOA cannot swing beyond vsw
        s3 = clip(s3, vsw);
        s4 = clip(s4, vsw);
        if (hold) s5 = 0.0;
        vout = (p2 > 0) ? s4 : s3;
        voutp = vocm_v + vout / 2.0;
        voutn = vocm_v - vout / 2.0;
      end
    end
  end

  // a new control word takes new matrices (the states carry over)
  always @(en or dc_rst or dc_wide or att or tap or sec or cc or cpn)
    if (ready) discretise();

endmodule
