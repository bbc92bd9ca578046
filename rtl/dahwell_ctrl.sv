// Row decoder and write-back sequencer of the Dahwell core.
// An access is taken at a rising clk edge with req and ready both high, and then runs four 5 ns
// phases (P0 to P3) from a two-bit phase counter. Every core control is a flip-flop output whose
// next value is decoded from the next phase and the latched request, so at most an inverter
// follows a flip-flop on the way to the core. ready is high in standby and in P3, when the next
// req is taken.
`timescale 1ns / 1ps

module dahwell_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        req,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic        ready,
    output logic [15:0] wwl_sel,
    output logic [15:0] rwl_sel,
    output logic [15:0] wdata_q,
    output logic        bdc_en,
    output logic        ws,
    output logic        pre,
    output logic        rs_en,
    output logic        sae_en,
    output logic        sae_clr
);

  localparam logic [1:0] P0 = 2'd0, P1 = 2'd1, P2 = 2'd2, P3 = 2'd3;

  logic       busy, busy_next;
  logic [1:0] phase, phase_next;
  logic       we_q, we_next;
  logic [3:0] addr_q, addr_next;
  logic [15:0] wdata_next;
  logic       start;
  logic       pre_n, sae_clr_n;

  // access start and phase count
  assign ready = !busy || phase == P3;
  assign start = req && ready;

  always_comb begin
    busy_next  = busy;
    phase_next = phase;
    we_next    = we_q;
    addr_next  = addr_q;
    wdata_next = wdata_q;
    if (start) begin
      busy_next  = 1'b1;
      phase_next = P0;
      we_next    = we;
      addr_next  = addr;
      if (we) wdata_next = wdata;
    end else if (busy) begin
      phase_next = phase + 2'd1;
      busy_next  = phase != P3;
    end
  end

  // Every register resets to 0. pre and sae_clr are kept inverted because a set flip-flop
  // (dfstp) is 0.5 ns slower from clk than a reset one at the slow corner, against a 1.4 ns
  // budget from clk to every core control.
  assign pre     = !pre_n;
  assign sae_clr = !sae_clr_n;

  // phase table, registered
  logic        read_next, write_next;
  logic [15:0] row_next;

  assign read_next  = busy_next && !we_next;
  assign write_next = busy_next && we_next;
  assign row_next   = 16'b1 << addr_next;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      phase     <= P0;
      we_q      <= 1'b0;
      addr_q    <= 4'd0;
      wdata_q   <= 16'd0;
      wwl_sel   <= 16'd0;
      rwl_sel   <= 16'd0;
      bdc_en    <= 1'b0;
      ws        <= 1'b0;
      pre_n     <= 1'b0;
      rs_en     <= 1'b0;
      sae_en    <= 1'b0;
      sae_clr_n <= 1'b0;
    end else begin
      busy      <= busy_next;
      phase     <= phase_next;
      we_q      <= we_next;
      addr_q    <= addr_next;
      wdata_q   <= wdata_next;

      // read: P0 and P1 drive the word line, the latch fires at the P1 edge
      rwl_sel   <= (read_next && (phase_next == P0 || phase_next == P1)) ? row_next : 16'd0;
      pre_n     <= read_next && (phase_next == P0 || phase_next == P1);
      rs_en     <= read_next && (phase_next == P0 || phase_next == P1);
      sae_en    <= read_next && phase_next == P0;
      sae_clr_n <= read_next && phase_next != P3;

      // write: well up for P0 to P2, word line at NVPP in P1 only
      wwl_sel   <= (write_next && phase_next == P1) ? row_next : 16'd0;
      bdc_en    <= write_next && phase_next != P3;
      ws        <= write_next;
    end
  end

endmodule
