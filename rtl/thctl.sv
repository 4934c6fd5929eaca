// thctl: burst sequencer of anaswitch-hold. On a request it runs the track-and-hold's clock for
// nwin whole power-on windows (each a whole high time of clk), then holds it low (powered down).
//
// Timing, counted in rising edges of clk; e0 is the edge that takes the request:
//   80 MS/s (slow = 0): windows are the high times that start at e1, e2, ... eN;
//   20 MS/s (slow = 1): at e1, e5, ... e(4N-3), one in every four master cycles, same high time.
//   busy:  rises at e0, falls at the first rising edge after the last window's falling edge;
//   done:  high for one clk cycle from that edge.
// nwin and slow are taken at e0; changing them during a burst does nothing.
// nwin = 0: no window; busy is high for one cycle (e0 to e1) and done pulses at e1, so a
//   handshake on done never hangs.
// A request while busy (including the cycle where busy falls) is ignored, not held over: the
//   requester waits for done (a request held high starts the next burst one cycle after done
//   rises, at the edge where done falls).
// Reset: rst_n asserts asynchronously (every flop cleared at once, th_clk low from the next fall
//   of clk at the latest, no runt: a window under way when rst_n falls keeps its whole high time,
//   since the clock gate's latch is closed while clk is high); it is released through two flops:
//   the second rising edge of clk after rst_n rises still resets, and the third is the first
//   that can take a request. clk must be known (running or low) for th_clk to be known: the
//   clock gate's latch loads its 0 while clk is low. Out of reset, req must be known at each
//   rising edge while idle (an unknown request makes busy unknown).
// The clock gate is the kit's sg13g2_lgcp_1 (latch transparent while clk is low, then AND),
// instantiated by name: its GATE (en_q) comes from a rising-edge flop, so it changes only while
// clk is high and the latch holds it through each low phase: th_clk has no glitch and no runt.
// adc_strobe is th_clk sent on with no flop: the ADC captures on its falling edge, which is
// CLK's falling edge at the track-and-hold (design review DR15).

module thctl (
  input  logic       clk,        // 80 MHz master clock, free-running
  input  logic       rst_n,      // asynchronous reset, active low; released through two flops
  input  logic       req,        // burst request, sampled on clk's rising edge
  input  logic [7:0] nwin,       // power-on windows per burst, 1..255 (0: no window, see above)
  input  logic       slow,       // 1: 20 MS/s, one window in every four master cycles
  output logic       th_clk,     // CLK of the track-and-hold: whole high times of clk, low at rest
  output logic       adc_strobe, // the ADC's capture strobe: th_clk's falling edge, no flop (DR15)
  output logic       busy,       // high from the request's edge until the last window has ended
  output logic       done        // one clk-cycle pulse after the last window's falling edge
);

  // Reset: asserted at once, released on clk's rising edge through two flops (metastability of
  // an asynchronous release settles in the first).
  logic rst_meta_n, rst_s_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_s_n, rst_meta_n} <= 2'b00;
    else        {rst_s_n, rst_meta_n} <= {rst_meta_n, 1'b1};

  logic       busy_q;   // a burst is under way
  logic       done_q;   // one-cycle pulse at the end of a burst
  logic       en_q;     // clock-gate enable: 1 at edge k gives the window that starts at edge k+1
  logic       slow_q;   // rate of this burst, taken at e0
  logic [7:0] left_q;   // windows still to enable after the one en_q holds now
  logic [1:0] ph_q;     // 20 MS/s: cycles since the last enable slot (a slot when it reads 3)

  wire slot   = !slow_q || (ph_q == 2'd3);   // this edge may enable a window
  wire finish = busy_q && !en_q && (left_q == 8'd0); // the last window (if any) fell before this edge
  wire start  = !busy_q && req;

  always_ff @(posedge clk or negedge rst_s_n)
    if (!rst_s_n) begin
      busy_q <= 1'b0;
      done_q <= 1'b0;
      en_q   <= 1'b0;
      slow_q <= 1'b0;
      left_q <= 8'd0;
      ph_q   <= 2'd0;
    end else begin
      done_q <= finish;                        // high for the one cycle after busy falls
      if (start) begin
        busy_q <= 1'b1;
        slow_q <= slow;
        en_q   <= (nwin != 8'd0);              // the first window at e1, at either rate
        left_q <= (nwin != 8'd0) ? nwin - 8'd1 : 8'd0;
        ph_q   <= 2'd0;
      end else if (finish) begin
        busy_q <= 1'b0;
      end else if (busy_q) begin
        ph_q <= ph_q + 2'd1;                   // wraps every four cycles
        if (slot && left_q != 8'd0) begin
          en_q   <= 1'b1;
          left_q <= left_q - 8'd1;
        end else begin
          en_q   <= 1'b0;
        end
      end
    end

  // The kit's clock gate: GATE latched while clk is low, GCLK = clk AND latched GATE.
  sg13g2_lgcp_1 u_cg (
    .GCLK (th_clk),
    .CLK  (clk),
    .GATE (en_q)
  );

  assign adc_strobe = th_clk;   // no flop: its falling edge is clk's falling edge (DR15)
  assign busy       = busy_q;
  assign done       = done_q;

endmodule
