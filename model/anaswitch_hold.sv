// anaswitch_hold: real-number model of the power-switchable differential track-and-hold
// (IHP SG13G2, 1.2 V, 80 MS/s). Icarus (-g2012) and Verilator 5 (--timing).
//
// One cycle, per side (the architecture, section 3; the reference notes, Section III):
//   CLK rises                 the power-on window opens; the output still sits at VDD
//   + t_gon_on                GON grounds the sampling capacitor's bottom plate: the held node
//                             returns near the last sample, u = lam u_prev + ustart (the charge
//                             that the bottom plate kept while VG sat at VDD), and the follower
//                             turns on hard
//   + t_trk_on .. t_sample    the bootstrapped switch tracks: a first-order switch whose time
//                             constant depends on the input, du/dt = (u_in - u)/tau(u_in),
//                             tau(u) = tau0 + tau1 u + tau2 u^2 (u = V(IN) - vcm)
//   + t_sample                the sampling instant (TRK's fall and the switch's aperture): the
//                             held node keeps u_s (+ kT/C noise)
//   from GON's rise           the follower settles on the solution of
//                               C_L dV/dt = I1 - k (V - a)^2,  a = V_G + V_TH,
//                             s = sqrt(I1/k) = sqrt(alpha/beta), rate r = sqrt(k I1)/C_L =
//                             sqrt(alpha beta): from above a + s (the reset at VDD) the coth branch
//                               V = a + s coth(r t + arcoth((V(0) - a)/s)),
//                             between a and a + s the tanh branch
//                               V = a + s tanh(r t + artanh((V(0) - a)/s)),
//                             below a (the follower off) a ramp at I1/C_L (equations (5)-(7))
//   the held value            a + s = P(u_s) + mem u_prev + kb (shift - shift80)
//                                     + kvdds dVDD(t_sample) (+ follower noise),
//                             P(u) = c0 + c1 u + c2 u^2 + c3 u^3 the distortion polynomial of the
//                             side, fitted from runs of the sampling sequence held at 5 ns;
//                             mem u_prev the trace of the last sample; kb (shift - shift80) the
//                             bias step at power-on: VBP's lasting kick q per window recovers
//                             through the bias diode, shift = (shift_prev + q) exp(-dt/tau_vbp),
//                             zero after a long stop, q/(exp(T80/tau_vbp) - 1) at 80 MS/s
//   inside the window         plus kvdd dVDD(t): the supply's coupling to the output
//   CLK falls + t_gon_off     the output is valid until GON falls; then the follower is off and
//                             MCS charges the output back toward VDD at I1/C_L (alpha); it
//                             goes on charging into the next window until GON rises there
// The outputs change on a fine time grid (dt_ps, default 10 ps) inside the window, so the
// settling can be drawn; each window's phases count from its CLK rise, also when the last
// window's final step ends after that rise. Once both outputs are back at VDD the IP is powered
// down and each output is VDD. At time 0 the IP is taken as powered down for long (no last
// window: shift = 0).
//
// Plusargs: +params=FILE (required: `name value` lines written by model/fit.py; '#' lines are its
// header), +noise=0|1 (default 0: the SFDR record), +seed=N (default 1), +dt_ps=N (default 10).
// A missing file, a missing name or a garbled line is $fatal. No parameter value is typed here:
// each comes from block runs at the corner (model/fit.py).
`timescale 1ns/1fs

module anaswitch_hold (input real VDD, input real VSS, input wire CLK, input real INP, input real INN,
                       input real IREF, output real OUTP, output real OUTN);

  // ---- parameters, read at time 0 -------------------------------------------------------------
  localparam int NP = 64;
  string pname [0:NP-1];
  real   pval  [0:NP-1];
  int    pcount = 0;

  real vdd_v, vcm_v;                  // the corner's supply; the input common mode of the fit (V)
  real t_gon_on, t_trk_on, t_gon_off; // ns: GON, TRK rise after CLK's rise; GON's fall after CLK's fall
  real t80, vbp_q, vbp_tau;           // ns, V, ns: the bias step
  // per side: index 0 = P (INP, OUTP), 1 = N (INN, OUTN)
  real t_sample [0:1];                // ns after CLK's rise
  real c0 [0:1], c1 [0:1], c2 [0:1], c3 [0:1];     // P(u) (V, V/V, 1/V, 1/V^2)
  real mem [0:1];                     // V/V
  real tau0 [0:1], tau1 [0:1], tau2 [0:1];          // ns, ns/V, ns/V^2
  real lam [0:1], ustart [0:1];       // the held node at GON's rise: lam u_prev + ustart (V/V, V)
  real alpha [0:1], beta [0:1];       // I1/C_L (V/ns) and k/C_L (1/(V ns)) of equation (2)
  real kb [0:1];                      // held output per volt of VBP shift
  real kvdd [0:1], kvdds [0:1];       // per volt on VDD, at the output and at the sampling instant
  real ktc_uv [0:1], fol_uv [0:1];    // .noise estimates, rms: kT/C at the held node
                                      // (input-referred) and the follower with MCS at OUT

  int  noise_on = 0;
  longint unsigned rng = 64'd88172645463325252;
  real dt = 0.010;                    // fine grid, ns
  real shift80;                       // the VBP shift at 80 MS/s, q/(exp(T80/tau) - 1)

  function automatic real par(input string name);
    for (int i = 0; i < pcount; i++)
      if (pname[i] == name) return pval[i];
    $fatal(1, "anaswitch_hold: parameter %s missing from the parameter file", name);
    return 0.0;
  endfunction

  function automatic bit is_number(input string w);
    for (int i = 0; i < w.len(); i++)
      if (!((w[i] >= "0" && w[i] <= "9") || w[i] == "." || w[i] == "e" || w[i] == "E"
            || w[i] == "+" || w[i] == "-")) return 0;
    return 1;
  endfunction

  task automatic read_params();
    string file, line, name, word, extra;
    int fd, n, lineno;
    real value;
    if (!$value$plusargs("params=%s", file))
      $fatal(1, "anaswitch_hold: no +params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "anaswitch_hold: can't open the parameter file %s", file);
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      lineno++;
      if (n == 0) continue;
      if (line.len() > 0 && line[line.len()-1] == "\n") line = line.substr(0, line.len()-2);
      if (line.len() == 0 || line[0] == "#") continue;
      // exactly two fields, the second a plain number
      name = ""; word = ""; extra = "";
      n = $sscanf(line, "%s %s %s", name, word, extra);
      if (n == 3 || word.len() == 0 || !is_number(word) || $sscanf(word, "%f", value) != 1
          || value != value || value - value != 0.0)
        $fatal(1, "anaswitch_hold: %s:%0d: garbled line '%s'", file, lineno, line);
      if (pcount == NP) $fatal(1, "anaswitch_hold: more than %0d parameters", NP);
      pname[pcount] = name;
      pval[pcount] = value;
      pcount++;
    end
    $fclose(fd);
  endtask

  // ---- equations ----------------------------------------------------------------------------
  function automatic real poly(input int s, input real u);
    return c0[s] + u * (c1[s] + u * (c2[s] + u * c3[s]));
  endfunction

  function automatic real tau(input int s, input real u);
    real t;
    t = tau0[s] + u * (tau1[s] + u * tau2[s]);
    return t > 1e-6 ? t : 1e-6;
  endfunction

  function automatic real arcoth(input real x);
    return 0.5 * $ln((x + 1.0) / (x - 1.0));
  endfunction

  function automatic real artanh(input real x);
    return 0.5 * $ln((1.0 + x) / (1.0 - x));
  endfunction

  // one step h (ns) of C_L dV/dt = I1 - k (V - a)^2, exact for a constant a
  function automatic real follower_step(input int s, input real v, input real a, input real h);
    real sq, r, x, t_on;
    sq = $sqrt(alpha[s] / beta[s]);           // s = sqrt(I1/k)
    r  = $sqrt(alpha[s] * beta[s]);           // sqrt(k I1)/C_L
    x  = (v - a) / sq;
    if (x > 1.0 + 1e-12)                      // above a + s: the coth branch (the reset case)
      return a + sq / $tanh(r * h + arcoth(x));
    else if (x >= 1.0 - 1e-12)                // at a + s: settled
      return a + sq;
    else if (x >= 0.0)                        // between a and a + s: the tanh branch
      return a + sq * $tanh(r * h + artanh(x));
    // below a: the follower is off and I1 charges C_L, then the tanh branch from a
    t_on = (a - v) / alpha[s];
    if (h <= t_on) return v + alpha[s] * h;
    return a + sq * $tanh(r * (h - t_on));
  endfunction

  // Gaussian numbers for the noise estimate: xorshift64* and Box-Muller, the same in both simulators
  function automatic real uniform01();
    longint unsigned z;
    rng = rng ^ (rng >> 12);
    rng = rng ^ (rng << 25);
    rng = rng ^ (rng >> 27);
    z = (rng * 64'h2545F4914F6CDD1D) >> 11;
    return (real'(z) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = uniform01();
    u2 = uniform01();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // ---- the switch: each side's held node, exact for a piecewise-constant input -------------------
  real     u_state [0:1];             // input-equivalent held node (V from vcm)
  real     u_in [0:1];                // the input (V from vcm) since t_in
  realtime t_in = 0;
  bit      tracking [0:1];

  task automatic advance(input realtime t);
    real h;
    h = t - t_in;
    if (h > 0.0)
      for (int s = 0; s < 2; s++)
        if (tracking[s])
          u_state[s] = u_in[s] + (u_state[s] - u_in[s]) * $exp(-h / tau(s, u_in[s]));
    t_in = t;
  endtask

  always @(INP or INN) begin
    advance($realtime);
    u_in[0] = INP - vcm_v;
    u_in[1] = INN - vcm_v;
  end

  // ---- outputs -----------------------------------------------------------------------------------
  real v_out [0:1];                   // follower outputs without the supply term
  bit  powered = 0;

  // the supply's coupling rides on the output inside the window; powered down, each output is VDD
  task automatic drive();
    if (powered) begin
      OUTP = v_out[0] + kvdd[0] * (VDD - vdd_v);
      OUTN = v_out[1] + kvdd[1] * (VDD - vdd_v);
    end else begin
      OUTP = VDD;
      OUTN = VDD;
    end
  endtask

  always @(VDD) drive();

  // ---- set-up ------------------------------------------------------------------------------------
  initial begin : setup
    int seed, dtps;
    string x;
    u_state[0] = 0.0; u_state[1] = 0.0;
    tracking[0] = 0; tracking[1] = 0;
    read_params();
    vdd_v     = par("vdd_v");
    vcm_v     = par("vcm_v");
    t_gon_on  = par("t_gon_on_ns");
    t_trk_on  = par("t_trk_on_ns");
    t_gon_off = par("t_gon_off_ns");
    t80       = par("t80_ns");
    vbp_q     = par("vbp_q_v");
    vbp_tau   = par("vbp_tau_ns");
    for (int s = 0; s < 2; s++) begin
      x = s == 0 ? "p" : "n";
      t_sample[s] = par({"t_sample_", x, "_ns"});
      c0[s] = par({"c0_", x}); c1[s] = par({"c1_", x});
      c2[s] = par({"c2_", x}); c3[s] = par({"c3_", x});
      mem[s] = par({"mem_", x});
      tau0[s] = par({"tau0_", x, "_ns"}); tau1[s] = par({"tau1_", x, "_ns"}); tau2[s] = par({"tau2_", x, "_ns"});
      lam[s] = par({"lam_", x}); ustart[s] = par({"ustart_", x, "_v"});
      alpha[s] = par({"alpha_", x}); beta[s] = par({"beta_", x});
      kb[s] = par({"kb_", x});
      kvdd[s] = par({"kvdd_", x}); kvdds[s] = par({"kvdds_", x});
      ktc_uv[s] = par({"ktc_", x, "_uv"}); fol_uv[s] = par({"fol_", x, "_uv"});
      if (!(alpha[s] > 0.0 && beta[s] > 0.0 && tau0[s] > 0.0))
        $fatal(1, "anaswitch_hold: alpha, beta and tau0 of side %s must be positive", x);
      if (!(t_gon_on < t_trk_on && t_trk_on < t_sample[s]))
        $fatal(1, "anaswitch_hold: the phases of side %s are out of order", x);
    end
    if (!(vbp_tau > 0.0 && t80 > 0.0))
      $fatal(1, "anaswitch_hold: vbp_tau_ns and t80_ns must be positive");
    shift80 = vbp_q / ($exp(t80 / vbp_tau) - 1.0);
    if ($value$plusargs("noise=%d", noise_on)) ;
    seed = 1;
    if ($value$plusargs("seed=%d", seed)) ;
    rng = rng ^ (64'(seed) * 64'h9E3779B97F4A7C15);
    dtps = 10;
    if ($value$plusargs("dt_ps=%d", dtps)) ;
    dt = dtps * 1e-3;
    u_in[0] = INP - vcm_v;
    u_in[1] = INN - vcm_v;
    drive();
  end

  // ---- the cycle ---------------------------------------------------------------------------------
  realtime t_rise = 0, t_fall = -1e9;
  bit      rise_pending = 0;

  always @(posedge CLK) begin
    t_rise = $realtime;
    rise_pending = 1;
  end
  always @(negedge CLK) t_fall = $realtime;

  initial begin : cycle
    real t, a, target, next, h, t_end, shift;
    real u_prev [0:1];
    real held [0:1];                  // the held value's terms besides P(u_s)
    realtime t_last;
    bit sampled [0:1];
    bit first, off, gon, charging;
    v_out[0] = 0.0; v_out[1] = 0.0;
    first = 1;
    charging = 0;
    shift = 0.0;
    t_last = 0;
    #0;
    forever begin
      wait (rise_pending);
      rise_pending = 0;
      // the bias step: the lasting kicks of the earlier windows, recovering through the bias diode
      if (first) shift = 0.0;
      else shift = (shift + vbp_q) * $exp(-(t_rise - t_last) / vbp_tau);
      first = 0;
      t_last = t_rise;
      powered = 1;
      advance($realtime);
      u_in[0] = INP - vcm_v;
      u_in[1] = INN - vcm_v;
      for (int s = 0; s < 2; s++) begin
        // each output starts the window at VDD, or where MCS has charged it to when this rise
        // came before it was back (it goes on charging until GON turns the follower on)
        if (!charging) v_out[s] = VDD;
        u_prev[s] = u_state[s];                     // the last sample
        held[s] = mem[s] * u_prev[s] + kb[s] * (shift - shift80);
        sampled[s] = 0;
      end
      off = 0;
      gon = 0;
      // time since CLK's rise: the last window's final step may have ended after it
      t = $realtime - t_rise;
      charging = 1;
      // step on the fine grid, landing exactly on the phase edges
      while (!rise_pending) begin
        next = t + dt;
        if (t < t_gon_on && next > t_gon_on) next = t_gon_on;
        if (t < t_trk_on && next > t_trk_on) next = t_trk_on;
        for (int s = 0; s < 2; s++)
          if (t < t_sample[s] && next > t_sample[s]) next = t_sample[s];
        t_end = (t_fall > t_rise) ? (t_fall - t_rise) + t_gon_off : 1e30;
        if (!off && next > t_end) next = t_end;
        h = next - t;
        if (h > 0.0) #(h);
        t = next;
        advance($realtime);
        for (int s = 0; s < 2; s++) begin
          if (t >= t_trk_on && !sampled[s]) tracking[s] = 1;
          if (t >= t_sample[s] && !sampled[s]) begin
            tracking[s] = 0;
            sampled[s] = 1;
            held[s] += kvdds[s] * (VDD - vdd_v);
            if (noise_on != 0) begin
              u_state[s] += ktc_uv[s] * 1e-6 * gauss();
              held[s] += fol_uv[s] * 1e-6 * gauss();
            end
          end
        end
        if (t >= t_gon_on && !gon) begin
          // GON grounds the bottom plate: the held node comes back near the last sample
          gon = 1;
          for (int s = 0; s < 2; s++) u_state[s] = lam[s] * u_prev[s] + ustart[s];
        end
        if (t >= t_end) off = 1;
        for (int s = 0; s < 2; s++) begin
          if (off || t <= t_gon_on) begin
            // GON has fallen, or not risen yet: the follower is off, MCS charges the output
            // toward VDD at I1/C_L
            v_out[s] = v_out[s] + alpha[s] * h;
          end else begin
            // the held value a + s of this window, and the follower's a = V_G + V_TH
            target = poly(s, u_state[s]) + held[s];
            if (!sampled[s]) target += kvdds[s] * (VDD - vdd_v);
            a = target - $sqrt(alpha[s] / beta[s]);
            v_out[s] = follower_step(s, v_out[s], a, h);
          end
          if (v_out[s] > VDD) v_out[s] = VDD;
        end
        drive();
        if (off && v_out[0] >= VDD && v_out[1] >= VDD) begin
          charging = 0;
          break;
        end
      end
      tracking[0] = 0; tracking[1] = 0;
      // back at VDD: powered down; else the next window has begun with the outputs still charging
      if (!charging) begin
        powered = 0;
        drive();
      end
    end
  end

endmodule
