// Reset test of dahwell_ctrl: every output must be known during reset, with every input unknown,
// and after it, with only req low.
`timescale 1ns / 1ps

module dahwell_ctrl_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n, req, we;
  logic [3:0]  addr;
  logic [15:0] wdata;
  logic        ready;
  logic [15:0] wwl_sel, rwl_sel, wdata_q;
  logic        bdc_en, ws, pre, rs_en, sae_en, sae_clr;
  integer      unknowns, samples;

  always #2.5 clk = !clk;

  dahwell_ctrl ctrl (.*);

  task automatic sample(input string when);
    logic [54:0] outputs;
    integer      count;
    outputs = {ready, wwl_sel, rwl_sel, wdata_q, bdc_en, ws, pre, rs_en, sae_en, sae_clr};
    count = 0;
    for (int i = 0; i < 55; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    if (count > 0) $display("UNKNOWN %0.3f ns, %s: %0d bits, %b", $realtime, when, count, outputs);
    unknowns += count;
    samples++;
  endtask

  initial begin
    unknowns = 0;
    samples = 0;
    rst_n = 1'bx; req = 1'bx; we = 1'bx; addr = 4'bx; wdata = 16'bx;

    // reset asserted with every input unknown, sampled once before any clock edge
    #1 rst_n = 1'b0;
    #0.1 sample("at reset, before a clock edge");
    repeat (4) @(negedge clk) sample("in reset");

    // released with req low, the rest still unknown
    req = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (4) @(negedge clk) sample("after reset");

    // one write and one read
    req = 1'b1; we = 1'b1; addr = 4'd3; wdata = 16'h5a5a;
    @(negedge clk) we = 1'b0;
    repeat (3) @(negedge clk);
    req = 1'b0;
    repeat (8) @(negedge clk) sample("after an access");

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
