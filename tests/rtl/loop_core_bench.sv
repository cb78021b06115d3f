// Closes loop_core around an ideal two-step TDC and a linear DCO and prints each reference cycle.
module loop_core_bench;

  localparam real STEP = 80.0;           // coarse step, ps
  localparam real LOCK = 4.5 * STEP;     // DIV delay at lock, ps
  localparam real REFERENCE = 20000.0;   // ps
  localparam int  DIVIDE = 20;
  localparam real PERIOD_STEP = 0.55;    // DCO period per fine LSB, ps
  localparam real LOCK_FINE = 128.5;     // fine code of the reference frequency
  localparam real SPAN = 1.4 * STEP;     // fine thresholds, evenly spread

  logic         REF_CLK = 1'b0;
  logic         RESETB = 1'b0;
  logic [8:0]   TC = '0;
  logic [15:0]  TF = '0;
  logic [5:0]   CNT = '0;
  logic [63:0]  WEIGHTS = {8{8'd64}};
  logic [135:0] LOOKUP = '0;
  logic [15:0]  KP = '0;
  logic [15:0]  KI = '0;
  logic         LOAD = 1'b0;
  logic [4:0]   LOAD_BAND = 5'd9;
  logic [11:0]  LOAD_FINE = 12'(2056);              // 128.5, the lock code
  logic [11:0]  LOAD_INTEGRATOR = 12'(2056);
  logic [3:0]   LOAD_BIN = 4'd5;
  logic [1:0]   LOAD_GEAR = '0;
  logic         LOAD_CLK_EN = 1'b1;
  logic [4:0]   BAND;
  logic [14:0]  FT;
  logic [3:0]   FB;
  logic [7:0]   SEL;
  logic         CLK_EN;
  logic signed [11:0] PHASE_ERROR;
  logic [5:0]   COUNT_DIFFERENCE;
  logic [11:0]  CODE;

  loop_core core (.*);

  always #(REFERENCE / 2.0 / 1000.0) REF_CLK = ~REF_CLK;

  // EDGE DISCIPLINE
  int misplaced = 0;
  always @(SEL) if (RESETB && REF_CLK) misplaced++;
  always @(FT or FB) if (RESETB && !REF_CLK) misplaced++;

  // Icarus 13 reads $isunknown of a concatenation as true in a condition, so reduce instead.
  logic [61:0] outputs;
  assign outputs = {BAND, FT, FB, SEL, CLK_EN, PHASE_ERROR, COUNT_DIFFERENCE, CODE};
  int unknown = 0;
  always @(negedge REF_CLK) if (RESETB && (^outputs) === 1'bx) unknown++;

  // IDEAL CONVERTER
  function automatic int ones(input logic [14:0] value);
    ones = 0;
    for (int i = 0; i < 15; i++) ones += int'(value[i]);
  endfunction

  function automatic int selected_bin(input logic [7:0] select);
    selected_bin = 0;
    for (int j = 0; j < 8; j++) if (select[j]) selected_bin = j + 1;
  endfunction

  task automatic measure(input real delay, input int bin);
    real zero;
    zero = (bin - 0.5) * STEP;
    for (int i = 0; i < 9; i++) TC[i] = (delay < i * STEP);
    for (int i = 0; i < 16; i++) TF[i] = (delay - zero > -SPAN / 2.0 + SPAN * i / 15.0);
  endtask

  initial begin
    real delay;
    real fine;
    real previous;
    int cycles;
    int count;
    if (!$value$plusargs("delay=%f", delay)) $fatal(1, "no +delay=");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=");
    if (!$value$plusargs("kp=%d", KP)) $fatal(1, "no +kp=");
    if (!$value$plusargs("ki=%d", KI)) $fatal(1, "no +ki=");
    if (!$value$plusargs("lookup=%h", LOOKUP)) $fatal(1, "no +lookup=");

    // RESET AND LOAD
    // +skip_reset leaves RESETB high from the start, to show that unknown outputs are caught.
    if ($test$plusargs("skip_reset")) RESETB = 1'b1;
    repeat (2) @(posedge REF_CLK);
    #1;
    if ((^outputs) === 1'bx) unknown++;
    $display("reset %0d %0d %0d %0d", BAND, 16 * ones(FT) + FB, SEL, CLK_EN);
    RESETB = 1'b1;
    @(negedge REF_CLK);
    LOAD = 1'b1;
    @(posedge REF_CLK);
    @(negedge REF_CLK);
    #1;
    LOAD = 1'b0;
    count = 0;

    // LOOP
    for (int k = 0; k < cycles; k++) begin
      @(posedge REF_CLK);
      #1;
      // The code set at the last rising edge ran the DCO for the whole cycle just ended.
      fine = 16 * ones(FT) + FB;
      if (k > 0) delay += DIVIDE * PERIOD_STEP * (previous - LOCK_FINE);
      previous = fine;
      measure(delay, selected_bin(SEL));
      count = (count + DIVIDE) % 64;
      CNT = 6'(count);
      @(negedge REF_CLK);
      #1;
      $display("cycle %0d %.3f %0d %0d %0d %0d %0d", k, delay - LOCK, fine, PHASE_ERROR,
               selected_bin(SEL), CODE, COUNT_DIFFERENCE);
    end
    $display("misplaced %0d", misplaced);
    $display("unknown %0d", unknown);
    $display("done");
    $finish;
  end

endmodule
