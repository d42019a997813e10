// Plays the written production test procedure on the test sequencer and the model.
`timescale 1ns / 1ps
`include "model_params.svh"

module tb_procedure;

  localparam int  STEPS       = 10;      // strobes of rtl/test_sequencer.sv up to done
  localparam int  MAX_LINES   = 32;
  localparam real SETUP_NS    = 100.0;   // pd high, test_en low
  localparam real RECOVERY_NS = 100.0;   // test_en rise to strobe 1
  localparam real STROBE_NS   = 50.0;    // strobe high time
  localparam real GAP_NS      = 100.0;   // read to the next strobe
  localparam string COLUMNS   = "step,select,tsel,tpd,done,pin,force_V,wait_us,low_A,high_A";

  logic       strobe = 1'b0;
  logic       test_en;
  logic       pd = 1'b1;
  logic [6:0] tsel;
  logic       tpd;
  logic       done;

  real isnk0, isnk1, isnk2, isnk3, isrc0, isrc1, iptat, atest, iavdd;

  // PROCEDURE
  string      path, corner;
  string      fields[$];
  int         steps;
  string      step_select[1:MAX_LINES];
  logic [6:0] step_tsel[1:MAX_LINES];
  logic       step_tpd[1:MAX_LINES];
  logic       step_done[1:MAX_LINES];
  logic       step_read[1:MAX_LINES];     // atest is read and judged
  real        step_wait_ns[1:MAX_LINES];
  real        step_low[1:MAX_LINES];
  real        step_high[1:MAX_LINES];

  int reads = 0;
  int misses = 0;

  test_sequencer sequencer (
    .strobe  (strobe),
    .test_en (test_en),
    .tsel    (tsel),
    .tpd     (tpd),
    .done    (done)
  );

  housekeeping_bias_model #(`MODEL_PARAMETERS) model (
    .pd    (pd),
    .tpd   (tpd),
    .tsel0 (tsel[0]), .tsel1 (tsel[1]), .tsel2 (tsel[2]), .tsel3 (tsel[3]), .tsel4 (tsel[4]), .tsel5 (tsel[5]),
    .tsel6 (tsel[6]),
    .isnk0 (isnk0), .isnk1 (isnk1), .isnk2 (isnk2), .isnk3 (isnk3), .isrc0 (isrc0), .isrc1 (isrc1),
    .iptat (iptat), .atest (atest), .iavdd (iavdd)
  );

  // CSV FIELDS
  // The writer quotes nothing, so a line splits at every comma.
  task automatic split(input string text);
    int start;
    fields.delete();
    start = 0;
    for (int k = 0; k <= text.len(); k++)
      if (k == text.len() || text[k] == ",") begin
        fields.push_back(text.substr(start, k - 1));
        start = k + 1;
      end
  endtask

  function automatic int int_field(input int number, input int k);
    int value;
    string rest;
    if ($sscanf(fields[k], "%d%s", value, rest) != 1)
      $fatal(1, "%s:%0d: field %0d '%s' is not an integer", path, number, k + 1, fields[k]);
    return value;
  endfunction

  function automatic real real_field(input int number, input int k);
    real value;
    string rest;
    if ($sscanf(fields[k], "%f%s", value, rest) != 1)
      $fatal(1, "%s:%0d: field %0d '%s' is not a number", path, number, k + 1, fields[k]);
    return value;
  endfunction

  function automatic logic bit_field(input int number, input int k);
    if (fields[k] != "0" && fields[k] != "1")
      $fatal(1, "%s:%0d: field %0d '%s' is not 0 or 1", path, number, k + 1, fields[k]);
    return fields[k] == "1";
  endfunction

  task automatic read_procedure();
    int    channel, number;
    string line;
    logic  seen_columns;
    logic [6:0] bits;
    string rest;

    channel = $fopen(path, "r");
    if (channel == 0) $fatal(1, "%s: cannot open the procedure", path);
    number = 0;
    steps = 0;
    seen_columns = 1'b0;
    while ($fgets(line, channel) > 0) begin
      number++;
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
        line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#") continue;
      if (!seen_columns) begin
        if (line != COLUMNS) $fatal(1, "%s:%0d: column line is '%s', expected '%s'", path, number, line, COLUMNS);
        seen_columns = 1'b1;
        continue;
      end

      split(line);
      if (fields.size() != 10) $fatal(1, "%s:%0d: %0d fields, expected 10", path, number, fields.size());
      steps++;
      if (steps > MAX_LINES) $fatal(1, "%s:%0d: more than %0d steps", path, number, MAX_LINES);
      if (int_field(number, 0) != steps) $fatal(1, "%s:%0d: step %s, expected %0d", path, number, fields[0], steps);
      step_select[steps] = fields[1];
      if (fields[2].len() != 7 || $sscanf(fields[2], "%b%s", bits, rest) != 1)
        $fatal(1, "%s:%0d: tsel '%s' is not seven bits", path, number, fields[2]);
      step_tsel[steps] = bits;
      step_tpd[steps] = bit_field(number, 3);
      step_done[steps] = bit_field(number, 4);
      step_wait_ns[steps] = real_field(number, 7) * 1e3;
      if (step_wait_ns[steps] <= STROBE_NS)
        $fatal(1, "%s:%0d: wait %s us is shorter than the strobe", path, number, fields[7]);
      if (fields[5] == "atest") begin
        step_read[steps] = 1'b1;
        step_low[steps] = real_field(number, 8);
        step_high[steps] = real_field(number, 9);
        if (step_low[steps] >= step_high[steps]) $fatal(1, "%s:%0d: empty window", path, number);
      end else if (fields[5] == "none") begin
        step_read[steps] = 1'b0;
      end else begin
        $fatal(1, "%s:%0d: pin '%s' is not atest or none", path, number, fields[5]);
      end
    end
    $fclose(channel);
    if (!seen_columns) $fatal(1, "%s: no column line", path);
    if (steps != STEPS) $fatal(1, "%s: %0d steps, the sequencer has %0d", path, steps, STEPS);
  endtask

  // STEP CHECK
  // A step misses when the sequencer's lines differ from the procedure or
  // atest reads outside the window.
  task automatic check_step(input int step);
    string reading;
    logic  miss;
    miss = tsel !== step_tsel[step] || tpd !== step_tpd[step] || done !== step_done[step];
    reading = "";
    if (step_read[step]) begin
      reads++;
      if (!(atest >= step_low[step] && atest <= step_high[step])) miss = 1'b1;
      if (step_tpd[step])
        $sformat(reading, ", atest %.4f nA in %.4f to %.4f nA", atest * 1e9, step_low[step] * 1e9,
                 step_high[step] * 1e9);
      else
        $sformat(reading, ", atest %.6f uA in %.6f to %.6f uA", atest * 1e6, step_low[step] * 1e6,
                 step_high[step] * 1e6);
    end
    if (miss) misses++;
    $display("%s step %0d %s: tsel %b tpd %b done %b%s, %s", corner, step, step_select[step], tsel, tpd, done,
             reading, miss ? "MISS" : "pass");
  endtask

  // TESTER
  initial begin
    if (!$value$plusargs("procedure=%s", path)) $fatal(1, "no +procedure=FILE");
    if (!$value$plusargs("corner=%s", corner)) $fatal(1, "no +corner=NAME");
    read_procedure();

    // The clear is taken on an edge, so test_en falls from x after time 0
    #1 test_en = 1'b0;
    #(SETUP_NS);
    test_en = 1'b1;
    #(RECOVERY_NS);

    // pd is released on strobe 1, so the first read also waits out the wake-up
    pd = 1'b0;
    for (int step = 1; step <= steps; step++) begin
      strobe = 1'b1;
      #(STROBE_NS);
      strobe = 1'b0;
      #(step_wait_ns[step] - STROBE_NS);
      check_step(step);
      #(GAP_NS);
    end

    $display("testmode %s: %0d steps, %0d reads, %0d misses", corner, steps, reads, misses);
    $finish;
  end

endmodule
