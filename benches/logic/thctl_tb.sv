// Logic bench (row logic_bench, figure logic.failures): the burst sequencer thctl driving the
// track-and-hold's real-number model (anaswitch_hold, model/anaswitch_hold.sv), self-checking.
// Conditions: clk 80 MHz (12.5 ns, high 6.25 ns); model at VDD 1.2 V, IREF 50 uA, noise off,
// parameters from the file given by +params=; input a differential staircase around 0.15 V, one
// level a master cycle, changing in the middle of clk's low phase (while powered down).
// Stimulus: bursts of 1, 2, 7 and 64 windows at 80 and 20 MS/s, nwin = 0, a request during a
// burst, a request held high, a reset mid-burst in a high and in a low phase, a request held
// through the reset's release.
// Checks (each miss counts one failure and prints a line):
//  - each th_clk high time starts at a rise and ends at a fall of clk and lasts 6.25 ns within
//    TOL = 10 ps (the time precision of the kit cell's Verilog model): no runt, no glitch;
//  - th_clk rises exactly at the edges that a reference of the documented timing (rtl/thctl.sv
//    header, written here as arithmetic on edge numbers) expects: no extra, missing or shifted
//    window; so th_clk rests low when idle and after reset, and each burst has nwin windows;
//  - adc_strobe equals th_clk at every change of either (no flop, DR15);
//  - busy and done equal the reference, sampled 1 ns after each edge of clk and just after reset;
//  - GATE of the clock-gate cell changes only while clk is high (rst_n asserted excepted: that is
//    asynchronous by design, and the latch and AND keep th_clk whole, as the first check shows);
//  - the held differential output, read 5.0 ns after each th_clk rise, is within HELD_TOL = 15 mV
//    (the function row's error bound) of the input level of the expected window's cycle; levels
//    of any two cycles up to eight apart differ by at least 60 mV, so a missing or shifted
//    window also misses here.
// Prints `failures = N`; ends with `logic bench: end`. A time-out (MAX_CYCLES clk cycles) or a
// missing parameter file ends it with $fatal and no figure.
`timescale 1ns/1ps
module thctl_tb;
  localparam real T          = 12.5;     // master clock period, 80 MHz
  localparam real TH         = 6.25;     // its high time: every window's width
  localparam real TOL        = 0.01;     // 10 ps, the cell model's time precision
  localparam real HELD_TOL   = 0.015;    // V, the function row's bound
  localparam real VCM        = 0.15;     // input common mode
  localparam int  MAX_CYCLES = 4000;     // time-out, by count of cycles

  logic clk = 1'b0, rst_n = 1'bx, req = 1'b0, slow = 1'b0;
  logic [7:0] nwin = 8'd0;
  wire  th_clk, adc_strobe, busy, done;
  real  inp, inn, outp, outn;

  thctl dut (.clk, .rst_n, .req, .nwin, .slow, .th_clk, .adc_strobe, .busy, .done);
  anaswitch_hold u_th (.VDD(1.2), .VSS(0.0), .CLK(th_clk), .INP(inp), .INN(inn), .IREF(50e-6),
                       .OUTP(outp), .OUTN(outn));

  int failures = 0;
  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  // ---- clock and input -----------------------------------------------------------------------
  always #(TH) clk = ~clk;               // rises at 6.25 ns + k T: edge 1, 2, ...
  int  edge_n = 0;                       // number of the latest rising edge (the reference counts)
  // edge n rises at TH + (n - 1) T; times, not shared counters, tie th_clk's edges to clk's
  function automatic int edge_at(input real t);  // the rising edge nearest before t
    return $rtoi((t - TH + TOL) / T) + 1;
  endfunction
  function automatic real rise_of(input int n);
    return TH + (n - 1) * T;
  endfunction

  // differential level of edge n's cycle: nine levels 60 mV apart over +-0.24 V, in the order
  // 7 n mod 9, so no level repeats within eight cycles
  function automatic real level(input int n);
    return -0.24 + 0.06 * ((7 * n) % 9);
  endfunction
  task automatic set_input(input int n);
    inp = VCM + level(n) / 2.0;
    inn = VCM - level(n) / 2.0;
  endtask
  initial set_input(1);
  always @(negedge clk) #(TH / 2.0) set_input(edge_n + 1);   // mid-low, for the next edge

  // ---- reference of the documented timing --------------------------------------------------
  int  exp_q[$];                         // edges at which windows are still expected
  int  burst_edges[$], held_i = 0;       // this burst's window edges; its next held sample
  bit  ref_busy = 0, ref_done = 0;
  int  end_edge = 0, since_release = 0, burst_nwin = 0, burst_seen = 0;
  bit  in_burst_clean = 0;               // no reset during this burst: count its windows
  always @(posedge clk) begin : reference
    bit was_busy;
    edge_n++;
    was_busy = ref_busy;
    if (rst_n !== 1'b1) since_release = 0;
    else if (since_release < 3) since_release++;
    ref_done = was_busy && (edge_n == end_edge);
    if (ref_done) begin
      ref_busy = 0;
      if (in_burst_clean && burst_seen != burst_nwin)
        fail($sformatf("burst of nwin %0d gave %0d windows", burst_nwin, burst_seen));
    end
    // leaves reset on the 2nd edge after rst_n rises, takes a request from the 3rd
    if (!was_busy && since_release >= 3 && req === 1'b1) begin
      int step, n;
      n = nwin;
      step = (slow === 1'b1) ? 4 : 1;
      burst_edges.delete(); held_i = 0;
      for (int k = 0; k < n; k++) begin
        exp_q.push_back(edge_n + 1 + k * step);
        burst_edges.push_back(edge_n + 1 + k * step);
      end
      end_edge = (n == 0) ? edge_n + 1 : edge_n + 1 + (n - 1) * step + 1;
      ref_busy = 1;
      burst_nwin = n; burst_seen = 0; in_burst_clean = 1;
    end
    // a window expected at an earlier edge that never rose is missing
    while (exp_q.size() > 0 && exp_q[0] < edge_n) begin
      fail($sformatf("missing window at edge %0d", exp_q[0]));
      void'(exp_q.pop_front());
    end
  end
  always @(negedge rst_n) begin
    ref_busy = 0; ref_done = 0; in_burst_clean = 0;
    exp_q.delete(); burst_edges.delete();
  end

  // ---- th_clk: whole high times at expected edges, held samples ----------------------------
  real t_rise_th = -1.0;
  always @(posedge th_clk) begin : window
    int e;
    t_rise_th = $realtime;
    e = edge_at($realtime);
    if ($realtime - rise_of(e) > TOL)
      fail("th_clk rose away from clk's rise");
    if (exp_q.size() == 0 || exp_q[0] != e)
      fail($sformatf("extra window at edge %0d%s", e,
                     exp_q.size() ? $sformatf(" (next expected at %0d)", exp_q[0]) : ""));
    else void'(exp_q.pop_front());
    burst_seen++;
  end
  // the k-th held sample of a burst against the input of its k-th expected window, so a missing
  // or shifted window misses here too (blocking: a second rise within 5 ns is the width check's)
  always @(posedge th_clk) if (held_i < burst_edges.size()) begin : held
    int k;
    k = burst_edges[held_i];
    held_i++;
    check_held(k);
  end
  always @(negedge th_clk) begin
    if (t_rise_th >= 0.0 && ($realtime - t_rise_th < TH - TOL || $realtime - t_rise_th > TH + TOL))
      fail($sformatf("th_clk high for %0.3f ns, not %0.2f", $realtime - t_rise_th, TH));
    if ($realtime - (rise_of(edge_at($realtime)) + TH) > TOL
        || $realtime - (rise_of(edge_at($realtime)) + TH) < -TOL)
      fail("th_clk fell away from clk's fall");
  end
  always @(th_clk) if (th_clk !== 1'b0 && th_clk !== 1'b1) fail("th_clk unknown");

  task automatic check_held(input int e);
    real held;
    #(5.0);
    held = outp - outn;
    if (th_clk !== 1'b1) fail("th_clk low 5.0 ns after its rise");
    if (held - level(e) > HELD_TOL || level(e) - held > HELD_TOL)
      fail($sformatf("held %0.4f V at edge %0d, input %0.4f V", held, e, level(e)));
  endtask

  // ---- adc_strobe, GATE, busy, done ----------------------------------------------------------
  always @(adc_strobe or th_clk) #0 if (adc_strobe !== th_clk) fail("adc_strobe differs from th_clk");
  always @(dut.u_cg.GATE)
    if (rst_n === 1'b1 && clk !== 1'b1) fail("clock-gate GATE changed while clk is low");
  always @(posedge clk or negedge clk) begin
    #1.0;
    if (busy !== ref_busy) fail($sformatf("busy %b, expected %b", busy, ref_busy));
    if (done !== ref_done) fail($sformatf("done %b, expected %b", done, ref_done));
  end
  always @(negedge rst_n) begin
    #0.1;
    if (busy !== 1'b0 || done !== 1'b0) fail("busy or done not cleared by reset");
  end

  // ---- time-out ---------------------------------------------------------------------------
  always @(posedge clk) if (edge_n > MAX_CYCLES) begin
    $display("logic bench: time-out after %0d cycles", MAX_CYCLES);
    $fatal(1, "logic bench did not run to its end");
  end

  // ---- stimulus: inputs change 1 ns after clk falls, away from its rising edge ----------------
  task automatic at_low(input int cycles = 1);
    repeat (cycles) @(negedge clk);
    #1.0;
  endtask
  task automatic request(input int n, input bit s);
    at_low();
    req = 1'b1; nwin = n[7:0]; slow = s;
    at_low();
    req = 1'b0; nwin = 8'hxx; slow = 1'bx;  // taken at e0 only: unknown afterwards must not matter
  endtask
  task automatic wait_idle();
    do at_low(); while (busy !== 1'b0);
    at_low(2);
  endtask
  task automatic burst(input int n, input bit s);
    request(n, s);
    wait_idle();
  endtask

  task automatic note(input string what);
    $display("at %0.3f ns, edge %0d: %s", $realtime, edge_n, what);
  endtask

  int lengths[4] = '{1, 2, 7, 64};
  initial begin
    #1.0 rst_n = 1'b0;                   // an edge, so the asynchronous reset acts before clk rises
    at_low(3);
    rst_n = 1'b1;
    at_low(4);
    // 80 MS/s and 20 MS/s, several lengths
    note("bursts of 1, 2, 7, 64 windows at 80 MS/s, then at 20 MS/s");
    foreach (lengths[i]) burst(lengths[i], 1'b0);
    foreach (lengths[i]) burst(lengths[i], 1'b1);
    note("nwin 0 at both rates");
    burst(0, 1'b0);                      // nwin = 0: busy one cycle, done, no window
    burst(0, 1'b1);
    // a request during a burst is ignored (other nwin and rate, so any take-over shows)
    note("requests during bursts");
    request(7, 1'b0);
    at_low(3);
    req = 1'b1; nwin = 8'd2; slow = 1'b1;
    at_low();
    req = 1'b0;
    wait_idle();
    request(3, 1'b1);
    at_low(5);
    req = 1'b1; nwin = 8'd9; slow = 1'b0;
    at_low(3);
    req = 1'b0;
    wait_idle();
    // a request held high: back-to-back bursts, one idle cycle between
    note("a request held high");
    at_low();
    req = 1'b1; nwin = 8'd2; slow = 1'b0;
    at_low(12);
    req = 1'b0;
    wait_idle();
    // reset mid-burst, asserted in a high phase of a window (3 ns after clk rises)
    request(64, 1'b0);
    repeat (10) @(posedge clk);
    #3.0 rst_n = 1'b0;
    note("reset in the high phase of a window");
    at_low(2);
    rst_n = 1'b1;
    at_low(4);
    burst(2, 1'b0);
    // reset mid-burst at 20 MS/s, asserted in a low phase just before a window
    request(64, 1'b1);
    @(posedge dut.u_cg.GATE);            // the second window enabled: due at the next edge
    @(negedge clk) #2.0 rst_n = 1'b0;
    note("reset in the low phase before a window");
    at_low(2);
    rst_n = 1'b1;
    // a request held through the release is taken at the third edge after it
    note("a request held through the reset's release");
    req = 1'b1; nwin = 8'd3; slow = 1'b0;
    at_low(3);
    req = 1'b0;
    wait_idle();
    burst(7, 1'b1);
    at_low(4);
    if (exp_q.size() != 0) fail($sformatf("%0d expected windows never came", exp_q.size()));
    $display("cycles = %0d", edge_n);
    $display("failures = %0d", failures);
    $display("logic bench: end");
    $finish;
  end
endmodule
