// Closes loop_core around an ideal two-step TDC, a linear DCO and an ideal DCO counter, and prints
// each reference cycle. The codes change at REF's fall, so each cycle's phase moves by half a
// cycle at the code before the fall and half at the code after it.
`timescale 1ns/1ps
module loop_core_bench;

  localparam real STEP = 80.0;           // coarse step, ps
  localparam real LOCK_DELAY = 4.5 * STEP;  // DIV delay at lock, ps
  localparam real REFERENCE = 20000.0;   // ps
  localparam real PERIOD_STEP = 0.55;    // DCO period per fine LSB, ps
  localparam real LOCK_FINE = 128.5;     // fine code of the reference frequency
  localparam real SPAN = 1.4 * STEP;     // fine thresholds, evenly spread

  logic         REF_CLK = 1'b1;
  logic         RESETB = 1'b1;
  logic [8:0]   TC = '0;
  logic [15:0]  TF = '0;
  logic [5:0]   CNT = '0;
  logic [63:0]  WEIGHTS = {8{8'd64}};
  logic [135:0] LOOKUP = '0;
  logic [15:0]  KP = '0;
  logic [15:0]  KI = '0;
  logic [4:0]   DIVIDE = 5'd20;
  logic         RUN = 1'b1;
  logic [1:0]   GEAR = '0;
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
  logic         LOCK;
  logic         LOCK_LOST;
  logic         TABLES_READY;

  loop_core core (.*);

  always #(REFERENCE / 2.0 / 1000.0) REF_CLK = ~REF_CLK;

  // EDGE DISCIPLINE: every output moves at REF's fall
  logic [72:0] outputs;
  assign outputs = {BAND, FT, FB, SEL, CLK_EN, PHASE_ERROR, COUNT_DIFFERENCE, CODE, LOCK, LOCK_LOST,
                    TABLES_READY};
  int misplaced = 0;
  logic checking = 1'b0;   // from the end of the reset pulse
  always @(outputs) if (checking && REF_CLK) misplaced++;

  // Icarus 13 reads $isunknown of a concatenation as true in a condition, so reduce instead.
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
    real delay, step, count_phase, count_jitter, cycles_run, drift;
    real first_half, second_half;
    int cycles, step_at, gear_at, gear_until, run_low_at, run_low_until, fill, divide, seed;
    if (!$value$plusargs("delay=%f", delay)) $fatal(1, "no +delay=");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=");
    if (!$value$plusargs("kp=%d", KP)) $fatal(1, "no +kp=");
    if (!$value$plusargs("ki=%d", KI)) $fatal(1, "no +ki=");
    if (!$value$plusargs("lookup=%h", LOOKUP)) $fatal(1, "no +lookup=");
    if (!$value$plusargs("divide=%d", divide)) divide = 20;
    if (!$value$plusargs("step=%f", step)) step = 0.0;
    if (!$value$plusargs("step_at=%d", step_at)) step_at = -1;
    if (!$value$plusargs("gear_at=%d", gear_at)) gear_at = -1;
    if (!$value$plusargs("gear_until=%d", gear_until)) gear_until = -1;
    if (!$value$plusargs("run_low_at=%d", run_low_at)) run_low_at = -1;
    if (!$value$plusargs("run_low_until=%d", run_low_until)) run_low_until = -1;
    // the counter's latch against the DCO's phase (0..1), and a uniform wander of it each cycle
    if (!$value$plusargs("count_phase=%f", count_phase)) count_phase = 0.5;
    if (!$value$plusargs("count_jitter=%f", count_jitter)) count_jitter = 0.0;
    if (!$value$plusargs("drift=%f", drift)) drift = 0.0;   // DCO period offset, ps
    seed = 5;
    DIVIDE = 5'(divide);
    if ($value$plusargs("load_integrator=%d", LOAD_INTEGRATOR)) ;
    if ($value$plusargs("load_gear=%d", LOAD_GEAR)) ;

    // RESET, TABLE FILL AND LOAD
    // +skip_reset leaves RESETB high from the start, to show that unknown outputs are caught.
    if (!$test$plusargs("skip_reset")) begin
      #1 RESETB = 1'b0;
      #1 RESETB = 1'b1;
    end
    #1;
    checking = 1'b1;
    if ((^outputs) === 1'bx) unknown++;
    $display("reset %0d %0d %0d %0d %0d", BAND, 16 * ones(FT) + FB, SEL, CLK_EN, TABLES_READY);
    fill = 0;
    while (!TABLES_READY && fill < 100) begin
      @(negedge REF_CLK);
      #1 fill++;
    end
    $display("fill %0d", fill);
    // the count at the rise before the first, so that the first difference is a whole cycle's
    cycles_run = 64.0;
    @(posedge REF_CLK);
    #1 LOAD = 1'b1;
    CNT = 6'($rtoi($floor(cycles_run - divide + count_phase)));
    @(negedge REF_CLK);
    #1 LOAD = 1'b0;
    $display("loaded %0d %0d", CODE, core.filter.integrator >> 17);

    // LOOP: cycle k's line shows the error measured at rise k, the codes after the fall that
    // follows it (the first fall), and the outputs after the second fall
    for (int k = 0; k < cycles; k++) begin
      @(posedge REF_CLK);
      #1;
      if (k == step_at) delay += step;
      GEAR = (k >= gear_at && k < gear_until) ? 2'd1 : 2'd0;
      RUN = !(k >= run_low_at && k < run_low_until);
      first_half = 16 * ones(FT) + FB;
      measure(delay, selected_bin(SEL));
      // the counter latches the DCO cycles completed since the last rise, modulo 64
      CNT = 6'($rtoi($floor(cycles_run + count_phase + count_jitter * ($itor($urandom(seed) % 2001) / 1000.0 - 1.0))));
      seed = seed + 1;
      @(negedge REF_CLK);
      #1;
      second_half = 16 * ones(FT) + FB;
      $display("cycle %0d %.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", k, delay - LOCK_DELAY, 16 * ones(FT) + FB,
               PHASE_ERROR, selected_bin(SEL), CODE, COUNT_DIFFERENCE, LOCK, LOCK_LOST, TABLES_READY,
               BAND, GEAR);
      // the DCO over this cycle: half at the code before the fall, half at the code after it
      delay += divide * (PERIOD_STEP * (0.5 * (first_half + second_half) - LOCK_FINE) + drift);
      cycles_run += divide - divide * (PERIOD_STEP * (0.5 * (first_half + second_half) - LOCK_FINE) + drift)
                    / (REFERENCE / divide);
    end
    $display("misplaced %0d", misplaced);
    $display("unknown %0d", unknown);
    $display("done");
    $finish;
  end

endmodule
