// tb_record: drives model/anaswitch_hold.sv from a stimulus file and writes its held samples.
//
// +stim=FILE   lines (`#` comments):
//                vdd V                      constant supply
//                vddsine V A F_HZ           V + A sin(2 pi F t) on VDD
//                sine F_HZ AMP CM           INP = CM + AMP sin(2 pi F t), INN = CM - AMP sin(2 pi F t)
//                pwl T_NS VINP VINN         input points, straight lines between (instead of sine)
//                step_ps N                  the inputs' (and VDD's) update step (default 1 ps)
//                clock T_RISE_NS T_FALL_NS  one CLK pulse (edges at their 50 % points)
//                sample T_NS                a held sample (OUTP, OUTN at that time)
//                wave T0_NS T1_NS           every output change in [T0, T1] goes to +wave=FILE
//                end T_NS                   the run's end
// +out=FILE    the held samples: `t_ns outp outn`, one a line
// +wave=FILE   (optional) `t_ns outp outn` at each output change inside the wave window
// The model's own plusargs (+params, +noise, +seed, +dt_ps) pass through.
// Each input value is the one at the middle of its step (set at the step's start).
`timescale 1ns/1fs

module tb_record;
  real vdd_r = 0.0, inp_r = 0.0, inn_r = 0.0, iref_r = 50e-6, vss_r = 0.0;
  real outp, outn;
  reg  clk = 0;

  anaswitch_hold dut (.VDD(vdd_r), .VSS(vss_r), .CLK(clk), .INP(inp_r), .INN(inn_r),
                      .IREF(iref_r), .OUTP(outp), .OUTN(outn));

  localparam int NMAX = 20000;
  real clk_r [0:NMAX-1], clk_f [0:NMAX-1], smp [0:NMAX-1];
  real pwl_t [0:NMAX-1], pwl_p [0:NMAX-1], pwl_n [0:NMAX-1];
  int  nclk = 0, nsmp = 0, npwl = 0;
  real vdd0 = -1.0, vdd_a = 0.0, vdd_f = 0.0;
  real sine_f = 0.0, sine_a = 0.0, sine_cm = 0.0;
  bit  is_sine = 0;
  real step = 0.001, t_end = -1.0, w0 = 1e30, w1r = -1.0;
  int  fout, fwave = 0;

  task automatic load(input string file);
    int fd, n, lineno, nf;
    string line, key, w1, w2, w3, w4;
    real a, b, c;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "tb_record: can't open %s", file);
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      lineno++;
      if (n == 0) continue;
      if (line[0] == "#" || line[0] == "\n") continue;
      key = ""; w1 = ""; w2 = ""; w3 = ""; w4 = "";
      n = $sscanf(line, "%s %s %s %s %s", key, w1, w2, w3, w4);
      // the number of fields after the key (Icarus and Verilator count a short line differently)
      nf = (w1.len() > 0) + (w2.len() > 0) + (w3.len() > 0) + (w4.len() > 0);
      a = 0.0; b = 0.0; c = 0.0;
      if (nf >= 1 && $sscanf(w1, "%f", a) != 1) nf = -1;
      if (nf >= 2 && $sscanf(w2, "%f", b) != 1) nf = -1;
      if (nf >= 3 && $sscanf(w3, "%f", c) != 1) nf = -1;
      if (key == "vdd" && nf == 1) vdd0 = a;
      else if (key == "vddsine" && nf == 3) begin vdd0 = a; vdd_a = b; vdd_f = c; end
      else if (key == "sine" && nf == 3) begin is_sine = 1; sine_f = a; sine_a = b; sine_cm = c; end
      else if (key == "pwl" && nf == 3 && npwl < NMAX) begin
        pwl_t[npwl] = a; pwl_p[npwl] = b; pwl_n[npwl] = c; npwl++;
      end
      else if (key == "step_ps" && nf == 1) step = a * 1e-3;
      else if (key == "clock" && nf == 2 && nclk < NMAX) begin
        clk_r[nclk] = a; clk_f[nclk] = b; nclk++;
      end
      else if (key == "sample" && nf == 1 && nsmp < NMAX) begin smp[nsmp] = a; nsmp++; end
      else if (key == "wave" && nf == 2) begin w0 = a; w1r = b; end
      else if (key == "end" && nf == 1) t_end = a;
      else $fatal(1, "tb_record: %s:%0d: garbled line: %s", file, lineno, line);
    end
    $fclose(fd);
    if (vdd0 <= 0.0 || t_end <= 0.0 || nclk == 0 || nsmp == 0 || (!is_sine && npwl == 0))
      $fatal(1, "tb_record: %s lacks vdd, end, clock, sample or an input", file);
  endtask

  // the input points in time order: a moving index, as time only rises
  int pk = 1;
  function automatic real pwl_at(input real t, input int which);
    real f;
    if (t <= pwl_t[0]) return which == 0 ? pwl_p[0] : pwl_n[0];
    while (pk < npwl && t > pwl_t[pk]) pk++;
    if (pk >= npwl) return which == 0 ? pwl_p[npwl-1] : pwl_n[npwl-1];
    f = (t - pwl_t[pk-1]) / (pwl_t[pk] - pwl_t[pk-1]);
    return which == 0 ? pwl_p[pk-1] + f * (pwl_p[pk] - pwl_p[pk-1])
                      : pwl_n[pk-1] + f * (pwl_n[pk] - pwl_n[pk-1]);
  endfunction

  initial begin : main
    string stim, out, wave;
    if (!$value$plusargs("stim=%s", stim)) $fatal(1, "tb_record: no +stim=FILE");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "tb_record: no +out=FILE");
    load(stim);
    fout = $fopen(out, "w");
    if (fout == 0) $fatal(1, "tb_record: can't write %s", out);
    $fwrite(fout, "# tb_record: t_ns outp outn (held samples of model/anaswitch_hold.sv)\n");
    if ($value$plusargs("wave=%s", wave)) begin
      fwave = $fopen(wave, "w");
      if (fwave == 0) $fatal(1, "tb_record: can't write %s", wave);
      $fwrite(fwave, "# tb_record: t_ns outp outn (the model's outputs in the wave window)\n");
    end
    vdd_r = vdd0;
    #(t_end);
    $fclose(fout);
    if (fwave != 0) $fclose(fwave);
    $finish;
  end

  // the inputs and VDD, each step set to their values at the step's middle
  initial begin : inputs
    real t, tm;
    #0;
    t = 0.0;
    forever begin
      tm = t + step / 2;
      if (is_sine) begin
        inp_r = sine_cm + sine_a * $sin(6.283185307179586 * sine_f * tm * 1e-9);
        inn_r = sine_cm - sine_a * $sin(6.283185307179586 * sine_f * tm * 1e-9);
      end else begin
        inp_r = pwl_at(tm, 0);
        inn_r = pwl_at(tm, 1);
      end
      if (vdd_a != 0.0) vdd_r = vdd0 + vdd_a * $sin(6.283185307179586 * vdd_f * tm * 1e-9);
      #(step);
      t = t + step;
    end
  end

  initial begin : clock
    #0;
    for (int k = 0; k < nclk; k++) begin
      #(clk_r[k] - $realtime);
      clk = 1;
      #(clk_f[k] - $realtime);
      clk = 0;
    end
  end

  initial begin : samples
    #0;
    for (int k = 0; k < nsmp; k++) begin
      #(smp[k] - $realtime);
      $fwrite(fout, "%.6f %.12e %.12e\n", $realtime, outp, outn);
    end
  end

  always @(outp or outn)
    if (fwave != 0 && $realtime >= w0 && $realtime <= w1r)
      $fwrite(fwave, "%.6f %.12e %.12e\n", $realtime, outp, outn);
endmodule
