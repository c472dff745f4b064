`timescale 1ns / 1ps

module decimator_tb;

  localparam realtime PERIOD = 1953.125;
  localparam real CLOCK_HZ = 512.0e3;
  localparam realtime BS_DELAY = 5.0;
  localparam realtime SETTLE = 10.0;
  localparam int RESET_CYCLES = 4;

  localparam int RATIO = 64;
  localparam int TAPS = 3 * (RATIO - 1) + 1;

  // a word ends with the bit taken three edges ahead of its strobe edge, one for each integrator
  localparam int LATENCY = 3;
  localparam int FULL_SCALE = 1 << 18;
  localparam int FIRST_FULL_WORD = 4;

  localparam int RANDOM_WORDS = 1100;
  localparam int MID_RESET_CYCLE = 600 * RATIO + 37;
  localparam int KNOWN_WORDS = 40;

  // each pair's flip lands 64 to 127 bits after reset, so six words see all of its response
  localparam int IMPULSE_WORDS = 6;
  localparam int FIRST_FLIP = RATIO;
  localparam int RESPONSE_LENGTH = 3 * RATIO;

  localparam real RESPONSE_HZ = 1.0e3;
  localparam real RESPONSE_DB = -0.673;
  localparam real RESPONSE_TOLERANCE_DB = 0.01;

  typedef enum {
    RANDOM,
    HIGH,
    LOW,
    ALTERNATING,
    RECORDED,
    IMPULSE
  } source_t;

  int seed = 1;
  int impulse_seed;
  string bitstream_path = "";
  string impulse_path = "";

  logic clk = 1'b0;
  logic rst_n;
  logic bs = 1'b0;
  logic strobe;
  logic [5:0] count;
  logic [19:0] dout, dout_expected;
  logic dvalid, dvalid_expected;

  int checked_cycles = 0;
  int checked_words = 0;
  int failures = 0;
  int reset_unknowns = 0;
  bit reset_seen = 1'b0;

  source_t source = RANDOM;
  int taken = 0;
  int words = 0;
  int cycles_since_reset = 0;
  bit recorded[$];
  bit impulse_base[IMPULSE_WORDS * RATIO + RATIO];
  int flip = -1;
  logic [19:0] run_words[1:IMPULSE_WORDS];
  logic [19:0] base_words[1:IMPULSE_WORDS];
  int boxcars[TAPS];
  int response[RESPONSE_LENGTH];
  real response_db;

  cycle_counter_model counter (
      .clk(clk),
      .rst_n(rst_n),
      .count(count),
      .strobe(strobe)
  );

  decimator dut (
      .clk(clk),
      .rst_n(rst_n),
      .bs(bs),
      .strobe(strobe),
      .dout(dout),
      .dvalid(dvalid)
  );

  decimator_model model (
      .clk(clk),
      .rst_n(rst_n),
      .bs(bs),
      .strobe(strobe),
      .dout(dout_expected),
      .dvalid(dvalid_expected)
  );

  always begin
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // bits taken since reset, so that every source can be indexed by the edge that takes it
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) taken <= 0;
    else taken <= taken + 1;
  end

  function automatic bit source_bit(input int index);
    case (source)
      RANDOM: return 1'($random(seed));
      HIGH: return 1'b1;
      LOW: return 1'b0;
      ALTERNATING: return index % 2 == 0;
      RECORDED: return recorded[index%recorded.size()];
      IMPULSE: return impulse_base[index%$size(impulse_base)] ^ (index == flip);
    endcase
  endfunction

  // the delay chain moves bs just after the falling edge
  always @(negedge clk) bs <= #(BS_DELAY) source_bit(taken);

  function automatic bit outputs_unknown();
    return (^{dout, dvalid}) === 1'bx;
  endfunction

  function automatic int signed_word(input logic [19:0] word);
    return int'(signed'(word));
  endfunction

  task automatic known_answer(input int expected);
    if (words >= FIRST_FULL_WORD && signed_word(dout) !== expected) begin
      failures++;
      if (failures <= 20)
        $display("known answer missed at %0.1f ns: word %0d after reset is %0d, expected %0d", $realtime,
                 words, signed_word(dout), expected);
    end
  endtask

  task automatic compare(input string where);
    if (reset_seen && outputs_unknown()) reset_unknowns++;
    if ({dout, dvalid} !== {dout_expected, dvalid_expected}) begin
      failures++;
      if (failures <= 20)
        $display("mismatch %s at %0.1f ns: dout=%0d dvalid=%b, expected dout=%0d dvalid=%b", where,
                 $realtime, signed_word(dout), dvalid, signed_word(dout_expected), dvalid_expected);
    end
  endtask

  // every cycle, just ahead of the rising edge; a word is checked in the cycle that dvalid marks
  always @(negedge clk) begin
    #(PERIOD / 2 - SETTLE);
    compare("cycle");
    checked_cycles++;
    cycles_since_reset++;
    if (dvalid_expected) begin
      words++;
      checked_words++;
      case (source)
        HIGH: known_answer(FULL_SCALE);
        LOW: known_answer(-FULL_SCALE);
        ALTERNATING: known_answer(0);
        IMPULSE: if (words <= IMPULSE_WORDS) run_words[words] = dout;
        default: ;
      endcase
    end
  end

  task automatic assert_reset();
    rst_n = 1'b0;
    reset_seen = 1'b1;
    words = 0;
    cycles_since_reset = 0;
    #(SETTLE);
    compare("reset");
    repeat (RESET_CYCLES) @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
  endtask

  // reset in the high phase, away from any edge, then run until the words are in
  task automatic run_section(input source_t kind, input int word_count);
    @(posedge clk);
    #(PERIOD / 4);
    source = kind;
    assert_reset();
    wait (words == word_count);
  endtask

  task automatic read_bitstream();
    int file;
    string line;
    if (bitstream_path == "") $fatal(1, "no +bitstream=FILE given");
    file = $fopen(bitstream_path, "r");
    if (file == 0) $fatal(1, "cannot open %s", bitstream_path);
    while ($fgets(line, file)) begin
      if (line.len() > 0 && line[0] == "#") continue;
      for (int n = 0; n < line.len(); n++) begin
        case (line[n])
          "0": recorded.push_back(1'b0);
          "1": recorded.push_back(1'b1);
          "\n", "\r": ;
          default: $fatal(1, "%s: '%c' is not a bit", bitstream_path, line[n]);
        endcase
      end
    end
    $fclose(file);
    if (recorded.size() == 0 || recorded.size() % RATIO != 0)
      $fatal(1, "%s holds %0d bits, not a whole number of words", bitstream_path, recorded.size());
  endtask

  // half the difference of two runs that differ in one bit, word by word
  task automatic impulse_pair(input int flipped);
    int lag, step, difference, expected;
    for (int word = 1; word <= IMPULSE_WORDS; word++) begin
      lag = RATIO * word - 1 - LATENCY - flipped;
      step = impulse_base[flipped] ? -2 : 2;
      difference = signed_word(run_words[word] - base_words[word]);
      expected = (lag >= 0 && lag < TAPS) ? boxcars[lag] : 0;
      if (difference % 2 != 0 || difference / step !== expected) begin
        failures++;
        if (failures <= 20)
          $display("impulse response missed: bit %0d flipped, word %0d changes by %0d, expected %0d", flipped,
                   word, difference, expected * step);
      end
      if (lag >= 0 && lag < RESPONSE_LENGTH) response[lag] = difference / step;
    end
  endtask

  task automatic check_response();
    real real_part = 0.0, imaginary_part = 0.0;
    for (int lag = 0; lag < RESPONSE_LENGTH; lag++) begin
      real_part += response[lag] * $cos(2.0 * 3.14159265358979 * RESPONSE_HZ * lag / CLOCK_HZ);
      imaginary_part -= response[lag] * $sin(2.0 * 3.14159265358979 * RESPONSE_HZ * lag / CLOCK_HZ);
    end
    response_db = 20.0 * $log10($sqrt(real_part ** 2 + imaginary_part ** 2) / FULL_SCALE);
    if (!(response_db > RESPONSE_DB - RESPONSE_TOLERANCE_DB && response_db < RESPONSE_DB + RESPONSE_TOLERANCE_DB)) begin
      failures++;
      $display("response at %0.0f Hz is %0.4f dB, expected %0.3f dB", RESPONSE_HZ, response_db, RESPONSE_DB);
    end
  endtask

  task automatic write_response();
    int file;
    if (impulse_path == "") return;
    file = $fopen(impulse_path, "w");
    if (file == 0) $fatal(1, "cannot write %s", impulse_path);
    $fdisplay(file, "# decimator impulse response, half the difference of runs that differ in one bit");
    $fdisplay(file, "# clock_hz %0.0f", CLOCK_HZ);
    for (int lag = 0; lag < RESPONSE_LENGTH; lag++) $fdisplay(file, "%0d %0d", lag, response[lag]);
    $fclose(file);
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("bitstream=%s", bitstream_path));
    void'($value$plusargs("impulse=%s", impulse_path));
    read_bitstream();

    impulse_seed = seed + 1;
    foreach (impulse_base[n]) impulse_base[n] = 1'($random(impulse_seed));
    foreach (boxcars[n]) boxcars[n] = 0;
    for (int a = 0; a < RATIO; a++)
      for (int b = 0; b < RATIO; b++) for (int c = 0; c < RATIO; c++) boxcars[a+b+c]++;

    // rst_n is undriven for the first nanosecond of power-up
    #1 assert_reset();

    // mid-run reset with the filter full of random bits
    wait (cycles_since_reset == MID_RESET_CYCLE);
    @(posedge clk);
    #(PERIOD / 4) assert_reset();
    wait (words == RANDOM_WORDS - MID_RESET_CYCLE / RATIO);

    run_section(HIGH, KNOWN_WORDS);
    run_section(LOW, KNOWN_WORDS);
    run_section(ALTERNATING, KNOWN_WORDS);
    run_section(RECORDED, recorded.size() / RATIO);

    flip = -1;
    run_section(IMPULSE, IMPULSE_WORDS);
    foreach (run_words[word]) base_words[word] = run_words[word];
    for (int flipped = FIRST_FLIP; flipped < FIRST_FLIP + RATIO; flipped++) begin
      flip = flipped;
      run_section(IMPULSE, IMPULSE_WORDS);
      impulse_pair(flipped);
    end
    check_response();
    write_response();

    $display("response_%0.0fhz_db = %0.4f", RESPONSE_HZ, response_db);
    $display("checked_words = %0d", checked_words);
    $display("checked_cycles = %0d", checked_cycles);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("run complete");
    $finish;
  end

endmodule
