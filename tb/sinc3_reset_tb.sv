`timescale 1ns / 1ps

module sinc3_reset_tb;

  localparam int RATIO = 128;

  logic        clk;
  logic        rst_n;
  logic        bit_in;
  logic [15:0] data;
  logic        valid;
  int          unknowns = 0;
  int          strobes = 0;

  sinc3 dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .bit_in (bit_in),
    .data   (data),
    .valid  (valid)
  );

  initial begin
    clk = 1'b0;
    forever #488.281 clk = ~clk;
  end

  function automatic int unknown_bits(logic [16:0] outputs);
    int count = 0;

    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  initial begin
    rst_n = 1'b1;
    bit_in = 1'bx;
    repeat (4) @(negedge clk);

    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    unknowns += unknown_bits({data, valid});

    // known input from here on, with a density of three quarters
    for (int t = 0; t < 4 * RATIO; t++) begin
      bit_in = t % 4 != 3;
      if (t == 2) rst_n = 1'b1;
      @(negedge clk);
      unknowns += unknown_bits({data, valid});
      if (valid === 1'b1) strobes++;
    end

    if (strobes == 0) $fatal(1, "no valid strobe after reset");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
