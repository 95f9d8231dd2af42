`timescale 1ns / 1ps

module sinc3_tb;

  localparam int RATIO = 128;
  localparam int KERNEL = 3 * RATIO - 2;
  localparam int CASE_CLOCKS = 64 * RATIO;
  localparam int SHOWN = 10;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bit_in = 1'b0;
  logic [15:0] data;
  logic        valid;

  longint kernel [KERNEL];
  int     failures = 0;
  int     words_checked = 0;

  sinc3 dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .bit_in (bit_in),
    .data   (data),
    .valid  (valid)
  );

  always #488.281 clk = ~clk;

  // three boxcars of RATIO taps in cascade
  function automatic void build_kernel();
    longint box [RATIO];
    longint twice [2 * RATIO - 1];

    foreach (box[i]) box[i] = 1;
    foreach (twice[k]) begin
      twice[k] = 0;
      foreach (box[i]) if (k - i >= 0 && k - i < RATIO) twice[k] += box[i];
    end
    foreach (kernel[k]) begin
      kernel[k] = 0;
      foreach (box[i]) if (k - i >= 0 && k - i < 2 * RATIO - 1) kernel[k] += twice[k - i];
    end
  endfunction

  // word strobed by clock edge t; the three integrators delay bit n until edge n + 3
  function automatic longint expected_word(const ref bit bits[], input int t);
    longint sum = 0;
    longint word;

    for (int k = 0; k < KERNEL; k++)
      if (t - 3 - k >= 0) sum += kernel[k] * longint'(bits[t - 3 - k]);
    word = ((sum + 16) >>> 5) - 32768;
    return word > 32767 ? 32767 : word;
  endfunction

  task automatic run_case(string name, const ref bit bits[]);
    int case_failures = 0;
    int case_words = 0;
    longint expected;

    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    for (int t = 0; t < bits.size(); t++) begin
      bit_in = bits[t];
      @(negedge clk);

      if (valid !== (t % RATIO == RATIO - 1)) begin
        case_failures++;
        if (case_failures <= SHOWN)
          $display("%s: valid is %b after clock %0d", name, valid, t);
      end

      if (valid === 1'b1) begin
        expected = expected_word(bits, t);
        case_words++;
        if (longint'($signed(data)) != expected) begin
          case_failures++;
          if (case_failures <= SHOWN)
            $display("%s: word %0d is %0d, expected %0d", name, t / RATIO, $signed(data), expected);
        end
      end
    end

    $display("%s: %0d words, %0d failures", name, case_words, case_failures);
    failures += case_failures;
    words_checked += case_words;
  endtask

  // split by hand, because $sscanf in Verilator returns -1 on a line with fewer fields than its format
  function automatic void split(string line, ref string fields[$]);
    int start = -1;

    for (int i = 0; i <= line.len(); i++)
      if (i == line.len() || line[i] inside {" ", "\t", "\n", "\r"}) begin
        if (start >= 0) fields.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
  endfunction

  // the model writes x1, x2, the bit and two mean squares
  function automatic int column(int count);
    return count == 1 ? 0 : 2;
  endfunction

  function automatic void read_bits(string path, ref bit bits[$]);
    int    file;
    int    line_number = 0;
    string line;
    string fields [$];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open bit file %s", path);

    while ($fgets(line, file) != 0) begin
      line_number++;
      fields.delete();
      split(line, fields);
      if (fields.size() == 0) continue;
      if (!(fields.size() inside {1, 5}) || !(fields[column(fields.size())] inside {"0", "1"}))
        $fatal(1, "%s line %0d: expected a bit or a line of the model", path, line_number);
      bits.push_back(fields[column(fields.size())] == "1");
    end
    $fclose(file);

    if (bits.size() < RATIO) $fatal(1, "%s holds %0d bits, fewer than one word", path, bits.size());
  endfunction

  initial begin
    string path;
    bit    from_file [$];
    bit    bits [];
    logic [15:0] lfsr;

    if (!$value$plusargs("bits=%s", path)) $fatal(1, "no bit file given (+bits=FILE)");
    read_bits(path, from_file);
    build_kernel();

    bits = from_file;
    run_case("model", bits);

    bits = new[CASE_CLOCKS];

    foreach (bits[t]) bits[t] = 1'b0;
    run_case("zeros", bits);

    foreach (bits[t]) bits[t] = 1'b1;
    run_case("ones", bits);

    foreach (bits[t]) bits[t] = t % 2 == 1;
    run_case("alternating", bits);

    // the step falls inside a word so that its windows hold both levels
    foreach (bits[t]) bits[t] = t >= CASE_CLOCKS / 2 + 37;
    run_case("step", bits);

    foreach (bits[t]) bits[t] = t % 4 != 3;
    run_case("three_quarters", bits);

    // maximal-length 16-bit lfsr, for words off the 32-code grid
    lfsr = 16'hace1;
    foreach (bits[t]) begin
      bits[t] = lfsr[0];
      lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
    end
    run_case("lfsr", bits);

    $display("failures = %0d", failures);
    $display("words_checked = %0d", words_checked);
    $finish;
  end

endmodule
