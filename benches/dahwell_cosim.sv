// d_cosim wrapper: ngspice runs one Icarus simulation a process, so the testbench host and the
// controller share it. Its shim stalls on a port wider than 32 bits, so the outputs are split in
// three vectors, taken by the deck in this order with the most significant bit first.
`timescale 1ns / 1ps

module dahwell_cosim (
    input  wire [23:0] in_vector,
    output wire [22:0] host_vector,
    output wire [22:0] level_vector,
    output wire [31:0] row_vector
);

  wire clk, ready;

  assign clk = in_vector[23];

  // host, onto the macro's pins
  dahwell_host host (
      .clk   (clk),
      .ready (ready),
      .rst_n (host_vector[22]),
      .req   (host_vector[21]),
      .we    (host_vector[20]),
      .addr  (host_vector[19:16]),
      .wdata (host_vector[15:0])
  );

  // controller, from the pins
  dahwell_ctrl ctrl (
      .clk     (clk),
      .rst_n   (in_vector[22]),
      .req     (in_vector[21]),
      .we      (in_vector[20]),
      .addr    (in_vector[19:16]),
      .wdata   (in_vector[15:0]),
      .ready   (ready),
      .sae_clr (level_vector[21]),
      .sae_en  (level_vector[20]),
      .rs_en   (level_vector[19]),
      .pre     (level_vector[18]),
      .ws      (level_vector[17]),
      .bdc_en  (level_vector[16]),
      .wdata_q (level_vector[15:0]),
      .rwl_sel (row_vector[31:16]),
      .wwl_sel (row_vector[15:0])
  );

  assign level_vector[22] = ready;

endmodule
