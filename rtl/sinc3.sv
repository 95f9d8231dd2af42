module sinc3 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bit_in,
  output logic [15:0] data,
  output logic        valid
);

  localparam int WIDTH = 22;

  logic [WIDTH-1:0] integ1, integ2, integ3;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2, comb3;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [WIDTH-1:0] rounded;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [6:0]       phase;

  // integrators at the bit rate; wrap-around is harmless because U fits in 22 bits
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + WIDTH'(bit_in);
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end

  // decimation phase
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) phase <= '0;
    else        phase <= phase + 7'd1;

  // combs at the word rate
  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // round to 17 bits, offset to two's complement, saturate the top code
  assign rounded = comb3 + WIDTH'(16);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      data   <= '0;
      valid  <= 1'b0;
    end else if (phase == 7'd127) begin
      delay1 <= integ3;
      delay2 <= comb1;
      delay3 <= comb2;
      data   <= rounded[21] ? 16'h7fff : {~rounded[20], rounded[19:5]};
      valid  <= 1'b1;
    end else begin
      valid  <= 1'b0;
    end

endmodule
