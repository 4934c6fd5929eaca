// Reset test (row logic_reset, figure logic.unknown_outputs): thctl alone, from time 0 with every
// input unknown. Counts the outputs (th_clk, adc_strobe, busy, done) that are x or z at any
// sample, 1 ns after each edge of clk:
//   A  rst_n low, req, nwin and slow x, clk running (from the end of clk's first low phase: the
//      clock gate's latch loads its 0 while clk is low, so clk must be known; rtl/thctl.sv header)
//   B  rst_n low, req, nwin and slow random (fixed seed)
//   C  rst_n released, req, nwin and slow random every cycle, 3000 cycles (bursts at both rates,
//      requests while busy)
//   D  rst_n asserted in the middle of a burst, req, nwin and slow x again
// Prints `unknown_outputs = N` (0 to 4) and ends with `reset test: end`.
`timescale 1ns/1ps
module thctl_reset_tb;
  localparam real TH = 6.25;             // half period of the 80 MHz clock

  logic clk = 1'bx, rst_n = 1'bx, req = 1'bx, slow = 1'bx;
  logic [7:0] nwin = 8'hxx;
  wire  th_clk, adc_strobe, busy, done;

  thctl dut (.clk, .rst_n, .req, .nwin, .slow, .th_clk, .adc_strobe, .busy, .done);

  bit   checking = 0;
  bit   [3:0] unknown = 4'b0;            // th_clk, adc_strobe, busy, done: ever x or z
  int   samples = 0, bursts = 0;
  string phase = "";
  integer seed = 1;

  always @(posedge clk or negedge clk) if (checking) begin
    logic [3:0] o;
    #1.0;
    o = {th_clk, adc_strobe, busy, done};
    samples++;
    for (int i = 0; i < 4; i++)
      if ((o[i] !== 1'b0 && o[i] !== 1'b1) && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("UNKNOWN at %0.3f ns, phase %s: %s is %b", $realtime, phase,
                 i == 3 ? "th_clk" : i == 2 ? "adc_strobe" : i == 1 ? "busy" : "done", o[i]);
      end
  end
  always @(posedge busy) bursts++;

  task automatic randomise();
    req = $random(seed); slow = $random(seed);
    nwin = ($random(seed) & 3) ? $random(seed) & 8'h0f : $random(seed);  // mostly short bursts, some long
  endtask

  initial begin
    #20.0;                               // everything x
    rst_n = 1'b0;                        // asserted while clk is still x
    #5.0;
    clk = 1'b0;
    forever #(TH) clk = ~clk;
  end

  initial begin
    wait (clk === 1'b0);
    @(posedge clk);                      // clk's first low phase has passed
    phase = "A"; checking = 1;
    repeat (8) @(posedge clk);
    phase = "B";
    repeat (8) begin @(negedge clk); #1.0 randomise(); end
    phase = "C";
    @(negedge clk); #1.0 rst_n = 1'b1;
    repeat (3000) begin @(negedge clk); #1.0 randomise(); end
    phase = "D";
    req = 1'b0;
    do @(negedge clk); while (busy !== 1'b0);
    #1.0 req = 1'b1; nwin = 8'd200; slow = 1'b0;
    repeat (4) @(negedge clk);
    #3.0 rst_n = 1'b0; req = 1'bx; nwin = 8'hxx; slow = 1'bx;
    repeat (8) @(posedge clk);
    #2.0;
    checking = 0;
    $display("reset_samples = %0d", samples);
    $display("reset_bursts = %0d", bursts);
    $display("unknown_outputs = %0d", unknown[0] + unknown[1] + unknown[2] + unknown[3]);
    $display("reset test: end");
    $finish;
  end
endmodule
