`timescale 1ns / 1fs

// tb_model: drives rtl/pga_model.sv with sine tones and reads its differential gain and phase from a
// least-squares fit of the output over whole periods. Each tone starts from the model's present state behind a
// raised-cosine envelope of ramp periods, so that the offset loop is not kicked.
//
// Control word: +gain=G +bw=B through pga_ctrl_pkg (as pga_ctrl decodes them), or +tap=K +att=A
// +sec=S +cc=C +cpn=P; default the 20 dB full setting. +wide=1 holds dc_wide, +rst=1 holds dc_rst,
// +en=0 powers the model down. Parameters: +params=FILE (read by the model).
//
// Modes (+mode=):
//   bw     the -3 dB frequency above 200 kHz (as benches/post/measure.py takes it from the stage's sweep):
//          gain_db, bw_mhz, peak_db
//   hp     the -3 dB frequency below 200 kHz (or +fref): hp_khz
//   resp   gain and phase at +fmin=HZ to +fmax=HZ, +npts=N points a decade: f_hz, gain_db, phase_deg
//   clip   a tone of +amp=V (differential peak) at +f=HZ: vout_max_v, vout_min_v
//   burst  a tone of +amp at +f for +burst_us, then silence for +tail_us; the output's mean over each tone period
//   recover  +amp for +burst_us then a small tone of amp/100: the settling of the small tone's envelope
// Records (make model_records; +md=FILE appends a markdown table, +run=NAME names the run in it):
//   codes    every gain code with every section count pga_ctrl gives it (bw 1 to 15): gain at 200 kHz,
//            phase at 1 MHz, -3 dB bandwidth and peaking, their ranges over the sections
//   burst / recover with +md: the offset and the recovery figures as a table

module tb_model;

  real vinp = 0.6, vinn = 0.6;
  wire real voutp, voutn;
  logic en = 1, dc_rst = 0, dc_wide = 0, att = 0;
  logic [5:0] tap = 6'b100000;
  logic [3:0] sec = 4'd15, cc = 4'd15, cpn = 4'd4;

  pga_model dut (.vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn), .en(en), .dc_rst(dc_rst),
                 .dc_wide(dc_wide), .att(att), .tap(tap), .sec(sec), .cc(cc), .cpn(cpn));

  localparam real PI = 3.14159265358979323846;
  real F_REF = 200e3;          // reference of the -3 dB points (+fref=HZ)
  real amp = 1e-3;            // small-signal tone, differential peak
  int  ramp = 4;              // periods of the envelope
  int  window = 4;            // periods correlated

  real dt_ns;

  // one step of the model: the input is set half a step before the model takes it
  task automatic step(input real vod, output real vout);
    vinp = 0.6 + vod / 2.0;
    vinn = 0.6 - vod / 2.0;
    #(dt_ns);
    vout = voutp - voutn;
  endtask

  // gain (ratio) and phase (deg) of the model at f
  // determinant of a 3 x 3 matrix, for the least-squares fit
  function automatic real det3(input real a11, a12, a13, a21, a22, a23, a31, a32, a33);
    return a11 * (a22 * a33 - a23 * a32) - a12 * (a21 * a33 - a23 * a31) + a13 * (a21 * a32 - a22 * a31);
  endfunction

  // gain (ratio) and phase (deg) of the model at f: the output over whole periods, fitted by least
  // squares with P sin(wt) + Q cos(wt) + R (so that the window need not hold a whole number of steps)
  task automatic measure(input real f, output real mag, output real phase_deg);
    real env, vin, vout, sn, cs, sd, cd, tmp;
    real ss, scc, ssc, s1, c1, n1, ys, yc, y1, d, p, q;
    int n_ramp, n_win;
    n_ramp = $rtoi(ramp * 1e9 / f / dt_ns + 0.5);
    n_win = $rtoi(window * 1e9 / f / dt_ns + 0.5);
    ss = 0; scc = 0; ssc = 0; s1 = 0; c1 = 0; n1 = 0; ys = 0; yc = 0; y1 = 0;
    // sin and cos of w t by rotation, one step at a time
    sn = 0.0;
    cs = 1.0;
    sd = $sin(2.0 * PI * f * dt_ns * 1e-9);
    cd = $cos(2.0 * PI * f * dt_ns * 1e-9);
    for (int k = 0; k < 2 * n_ramp + n_win; k++) begin
      env = (k < n_ramp) ? 0.5 - 0.5 * $cos(PI * k / n_ramp)
          : (k < n_ramp + n_win) ? 1.0 : 0.5 + 0.5 * $cos(PI * (k - n_ramp - n_win) / n_ramp);
      vin = amp * env * sn;
      step(vin, vout);
      if (k >= n_ramp && k < n_ramp + n_win) begin
        ss += sn * sn; scc += cs * cs; ssc += sn * cs; s1 += sn; c1 += cs; n1 += 1.0;
        ys += vout * sn; yc += vout * cs; y1 += vout;
      end
      tmp = sn * cd + cs * sd;
      cs = cs * cd - sn * sd;
      sn = tmp;
    end
    d = det3(ss, ssc, s1, ssc, scc, c1, s1, c1, n1);
    p = det3(ys, ssc, s1, yc, scc, c1, y1, c1, n1) / d;
    q = det3(ss, ys, s1, ssc, yc, c1, s1, y1, n1) / d;
    // amp sin(wt) in, |H| amp sin(wt + phase) = |H| amp (cos(phase) sin + sin(phase) cos) out
    mag = $sqrt(p * p + q * q) / amp;
    phase_deg = $atan2(q, p) * 180.0 / PI;
  endtask

  function automatic real db(input real r);
    return 20.0 * $log10(r);
  endfunction

  // -3 dB frequency above F_REF: a walk up in steps of 1.25, then bisection on a log scale
  task automatic find_bw(output real ref_mag, output real bw, output real peak_db);
    real f_lo, f_hi, f, mag, ph, level, peak;
    measure(F_REF, ref_mag, ph);
    level = ref_mag / $sqrt(2.0);
    peak = ref_mag;
    f_lo = F_REF;
    f_hi = 0;
    f = 1e6;
    while (f_hi == 0 && f < 5e9) begin
      measure(f, mag, ph);
      if (mag > peak) peak = mag;
      if (mag < level) f_hi = f;
      else begin
        f_lo = f;
        f = f * 1.25;
      end
    end
    if (f_hi == 0) $fatal(1, "tb_model: the response never falls 3 dB below 5 GHz");
    repeat (14) begin
      f = $sqrt(f_lo * f_hi);
      measure(f, mag, ph);
      if (mag > peak) peak = mag;
      if (mag < level) f_hi = f;
      else f_lo = f;
    end
    bw = $sqrt(f_lo * f_hi);
    peak_db = db(peak / ref_mag);
  endtask

  // -3 dB frequency below F_REF, walking down in steps of 1.25
  task automatic find_hp(output real hp);
    real ref_mag, f_lo, f_hi, f, mag, ph, level;
    measure(F_REF, ref_mag, ph);
    level = ref_mag / $sqrt(2.0);
    f_hi = F_REF;
    f_lo = 0;
    f = F_REF / 1.25;
    while (f_lo == 0 && f > 10.0) begin
      measure(f, mag, ph);
      if (mag < level) f_lo = f;
      else begin
        f_hi = f;
        f = f / 1.25;
      end
    end
    if (f_lo == 0) $fatal(1, "tb_model: the response never falls 3 dB above 10 Hz");
    repeat (12) begin
      f = $sqrt(f_lo * f_hi);
      measure(f, mag, ph);
      if (mag < level) f_lo = f;
      else f_hi = f;
    end
    hp = $sqrt(f_lo * f_hi);
  endtask

  string mode, md_path, run_name;
  int md;
  int gain_code, bw_code, value, npts;
  real f, fmin, fmax, mag, ph, ref_mag, bw, peak, hp, burst_us, vout, vmax, vmin, t, mean, tail;
  logic [2:0] tap_i;
  logic [3:0] units;
  logic [7:0] tuning;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "bw";
    if (!$value$plusargs("run=%s", run_name)) run_name = "unnamed";
    md = 0;
    if ($value$plusargs("md=%s", md_path)) begin
      md = $fopen(md_path, "a");
      if (md == 0) $fatal(1, "tb_model: cannot write %s", md_path);
    end
    if ($value$plusargs("gain=%d", gain_code)) begin
      if (!$value$plusargs("bw=%d", bw_code)) bw_code = 15;
      if (gain_code > 10) gain_code = 10;
      tap_i = pga_ctrl_pkg::tap_for(4'(gain_code));
      att = pga_ctrl_pkg::att_for(4'(gain_code));
      units = pga_ctrl_pkg::sections_for(tap_i, 4'(bw_code));
      tuning = pga_ctrl_pkg::tuning_for(tap_i, units);
      tap = 6'b1 << tap_i;
      sec = units;
      cc = tuning[7:4];
      cpn = tuning[3:0];
    end
    if ($value$plusargs("tap=%d", value)) tap = 6'b1 << value;
    if ($value$plusargs("att=%d", value)) att = value[0];
    if ($value$plusargs("sec=%d", value)) sec = 4'(value);
    if ($value$plusargs("cc=%d", value)) cc = 4'(value);
    if ($value$plusargs("cpn=%d", value)) cpn = 4'(value);
    if ($value$plusargs("wide=%d", value)) dc_wide = value[0];
    if ($value$plusargs("rst=%d", value)) dc_rst = value[0];
    if ($value$plusargs("en=%d", value)) en = value[0];
    if ($value$plusargs("ramp=%d", value)) ramp = value;
    if ($value$plusargs("window=%d", value)) window = value;
    void'($value$plusargs("amp=%f", amp));
    void'($value$plusargs("fref=%f", F_REF));
    #0.001;
    wait (dut.ready);
    dt_ns = dut.dt * 1e9;
    // start half a step off the model's steps
    #(dt_ns / 2.0);
    $display("word: en %0d dc_rst %0d dc_wide %0d att %0d tap %b sec %0d cc %0d cpn %0d; dt %g ps",
             en, dc_rst, dc_wide, att, tap, sec, cc, cpn, dut.dt * 1e12);
    if (mode == "bw") begin
        find_bw(ref_mag, bw, peak);
        $display("gain_db = %.6f", db(ref_mag));
        $display("bw_mhz = %.6f", bw / 1e6);
        $display("peak_db = %.4f", peak);
    end else if (mode == "hp") begin
        find_hp(hp);
        $display("hp_khz = %.6f", hp / 1e3);
    end else if (mode == "gain") begin
        if (!$value$plusargs("f=%f", f)) f = F_REF;
        measure(f, mag, ph);
        $display("gain_db = %.6f", (mag > 0) ? db(mag) : -999.0);
        $display("phase_deg = %.4f", ph);
    end else if (mode == "resp") begin
        if (!$value$plusargs("fmin=%f", fmin)) fmin = 1e5;
        if (!$value$plusargs("fmax=%f", fmax)) fmax = 1e8;
        if (!$value$plusargs("npts=%d", npts)) npts = 10;
        for (f = fmin; f <= fmax * 1.0001; f = f * $pow(10.0, 1.0 / npts)) begin
          measure(f, mag, ph);
          $display("resp %g %.6f %.4f", f, db(mag), ph);
        end
    end else if (mode == "clip" || mode == "burst" || mode == "recover") begin
        int per, n_period;
        real peak_p, in_max, out_max, t_settle, final_peak, t_end;
        real peaks [0:99999];
        real times [0:99999];
        if (!$value$plusargs("f=%f", f)) f = 1e6;
        if (!$value$plusargs("burst_us=%f", burst_us)) burst_us = 10.0;
        if (!$value$plusargs("tail_us=%f", tail)) tail = burst_us + 40.0;
        vmax = -1e9;
        vmin = 1e9;
        // the tone for burst_us, then silence (burst) or a tone of amp/100 (recover) for tail_us; the
        // output's mean and peak over each tone period, and its extremes in the tone
        n_period = $rtoi(1e9 / f / dt_ns + 0.5);
        mean = 0;
        peak_p = 0;
        per = 0;
        in_max = 0;
        out_max = 0;
        t_settle = 0;
        for (int k = 0; k * dt_ns * 1e-3 < burst_us + tail; k++) begin
          t = k * dt_ns * 1e-9;
          if (t * 1e6 < burst_us) step(amp * $sin(2.0 * PI * f * t), vout);
          else if (mode == "recover") step(amp / 100.0 * $sin(2.0 * PI * f * t), vout);
          else step(0.0, vout);
          if (t * 1e6 < burst_us) begin
            if (vout > vmax) vmax = vout;
            if (vout < vmin) vmin = vout;
          end
          mean += vout;
          if ((vout < 0 ? -vout : vout) > peak_p) peak_p = vout < 0 ? -vout : vout;
          if ((k + 1) % n_period == 0) begin
            t_end = (t + dt_ns * 1e-9) * 1e6;
            mean = mean / n_period * 1e3;
            if (mode != "clip") $display("period %.4f %.6f %.6f", t_end, mean, peak_p);
            if (t_end <= burst_us) begin
              if ((mean < 0 ? -mean : mean) > in_max) in_max = mean < 0 ? -mean : mean;
            end else begin
              if ((mean < 0 ? -mean : mean) > out_max) out_max = mean < 0 ? -mean : mean;
              if (mode == "burst" && (mean < 0 ? -mean : mean) > 1.0) t_settle = t_end - burst_us;
              if (per < 100000) begin
                peaks[per] = peak_p;
                times[per] = t_end - burst_us;
                per++;
              end
            end
            mean = 0;
            peak_p = 0;
          end
          if (mode == "clip" && t * 1e6 >= burst_us) break;
        end
        $display("vout_max_v = %.6f", vmax);
        $display("vout_min_v = %.6f", vmin);
        if (mode == "recover" && per > 0) begin
          // recovered: the small tone's peak within 1% of its last period's from then on
          final_peak = peaks[per - 1];
          t_settle = 0;
          for (int i = 0; i < per; i++)
            if (peaks[i] > 1.01 * final_peak || peaks[i] < 0.99 * final_peak) t_settle = times[i];
        end
        if (mode != "clip") begin
          $display("offset_in_burst_mv = %.4f", in_max);
          $display("offset_after_mv = %.4f", out_max);
          $display("settle_us = %.4f", t_settle);
        end
        if (md != 0 && mode == "burst" && !$test$plusargs("nohead")) begin
          $fwrite(md, "\n### The offset loop after a long burst (model)\n\n");
          $fwrite(md, "Figures from rtl/pga_model.sv, not from the transistors: run %s. A %.3g MHz tone of %.3g V\n", run_name, f / 1e6, amp);
          $fwrite(md, "differential peak in (%.3g V out) for %.0f us, then silence for %.0f us; 20 dB, full setting. The\n",
                  vmax, burst_us, tail);
          $fwrite(md, "tone starts and stops at a zero crossing, so the loop's integrator takes a step of the tone's\n");
          $fwrite(md, "integral at each end; the output's offset is its mean over each tone period.\n\n");
          $fwrite(md, "| Loop | Largest offset in the burst (mV) | Largest offset after it (mV) | Last above 1 mV after it (us) |\n");
          $fwrite(md, "|---|---|---|---|\n");
        end
        if (md != 0 && mode == "burst") begin
          if (dc_wide) $fwrite(md, "| wide |");
          else $fwrite(md, "| narrow |");
          $fwrite(md, " %.3f | %.3f | %.2f |\n", in_max, out_max, t_settle);
        end
        if (md != 0 && mode == "recover") begin
          $fwrite(md, "\n### Recovery from clipping (model)\n\n");
          $fwrite(md, "Figures from rtl/pga_model.sv, not from the transistors: run %s. A %.3g MHz tone of %.3g V\n", run_name, f / 1e6, amp);
          $fwrite(md, "differential peak in for %.0f us, the output clipped at %.3f V (the swing from the bench), then the same tone at\n", burst_us, vmax);
          $fwrite(md, "a hundredth of it; 20 dB, full setting, narrow loop. Recovered: the small tone's peak within 1%% of its\n");
          $fwrite(md, "final one for every period from then on.\n\n");
          $fwrite(md, "| Overdrive (V in) | Clipped at (V) | Small tone's final peak (mV) | Recovered after (us) | Largest offset after (mV) |\n");
          $fwrite(md, "|---|---|---|---|---|\n");
          $fwrite(md, "| %.3g | %.3f | %.3f | %.3f | %.3f |\n", amp, vmax, final_peak * 1e3, t_settle, out_max);
        end
    end else if (mode == "codes") begin
      if (md == 0) $fatal(1, "tb_model: mode codes needs +md=FILE");
      $fwrite(md, "\n### Gain and phase over every code and section (model)\n\n");
      $fwrite(md, "Figures from rtl/pga_model.sv, not from the transistors: run %s. Each gain code with every\n", run_name);
      $fwrite(md, "section count pga_ctrl gives it for bw 1 to 15 (its Miller and Cpn codes), narrow offset loop on.\n\n");
      $fwrite(md, "| Code | Units | Gain at 200 kHz (dB) | Phase at 1 MHz (deg) | -3 dB (MHz) | Peaking (dB) |\n");
      $fwrite(md, "|---|---|---|---|---|---|\n");
      for (int g = 0; g <= 10; g++) begin
        real gmin, gmax, pmin, pmax, bmin, bmax, kmax;
        int umin, umax;
        logic [3:0] last;
        gmin = 1e9; gmax = -1e9; pmin = 1e9; pmax = -1e9; bmin = 1e18; bmax = 0; kmax = 0;
        umin = 99; umax = 0;
        last = 0;
        for (int b = 1; b <= 15; b++) begin
          tap_i = pga_ctrl_pkg::tap_for(4'(g));
          units = pga_ctrl_pkg::sections_for(tap_i, 4'(b));
          if (units == last) continue;
          last = units;
          tuning = pga_ctrl_pkg::tuning_for(tap_i, units);
          att = pga_ctrl_pkg::att_for(4'(g));
          tap = 6'b1 << tap_i;
          sec = units;
          cc = tuning[7:4];
          cpn = tuning[3:0];
          #(dt_ns);
          measure(1e6, mag, ph);
          find_bw(ref_mag, bw, peak);
          if (db(ref_mag) < gmin) gmin = db(ref_mag);
          if (db(ref_mag) > gmax) gmax = db(ref_mag);
          if (ph < pmin) pmin = ph;
          if (ph > pmax) pmax = ph;
          if (bw < bmin) bmin = bw;
          if (bw > bmax) bmax = bw;
          if (peak > kmax) kmax = peak;
          if (units < umin) umin = units;
          if (units > umax) umax = units;
          $display("code %0d units %0d: gain %.3f dB, phase %.2f deg, bw %.3f MHz, peak %.3f dB", g, units,
                   db(ref_mag), ph, bw / 1e6, peak);
        end
        $fwrite(md, "| %0d | %0d to %0d | %.2f to %.2f | %.1f to %.1f | %.2f to %.2f | %.2f |\n", g, umin, umax,
                gmin, gmax, pmin, pmax, bmin / 1e6, bmax / 1e6, kmax);
      end
    end else if (mode == "off") begin
        vmax = 0;
        for (int k = 0; k < 10000; k++) begin
          step(0.1 * $sin(2.0 * PI * 1e6 * k * dt_ns * 1e-9), vout);
          if (voutp > vmax) vmax = voutp;
          if (voutn > vmax) vmax = voutn;
          if (-voutp > vmax) vmax = -voutp;
          if (-voutn > vmax) vmax = -voutn;
        end
        $display("vout_abs_max_v = %.6g", vmax);
    end else $fatal(1, "tb_model: unknown mode %s", mode);
    $finish;
  end

endmodule
