`timescale 1ns / 1ps

package sar_tally;
  int failures = 0;
  int checks   = 0;
  int finished = 0;

  localparam int PLAIN      = 0;
  localparam int CAL_DURING = 1;
  localparam int RESET_MID  = 2;
endpackage

module sar_case import sar_tally::*; #(
    parameter real STEP_PS     = 20.0,  // delay of LOW_CODE minus delay of the next code
    parameter int  LOW_CODE    = 15,
    parameter real FRACTION    = 0.4,   // 1.00 ns from LOW_CODE's delay toward the next code's, in steps
    parameter int  EXPECTED    = 15,
    parameter real TRIGGER_NS  = 4.0,
    parameter int  SCENARIO    = PLAIN,
    parameter int  RESET_AFTER = 3      // window ends after cal rises, before the reset of RESET_MID
) (
    output logic [4:0] found
);

  // MODEL PLACEMENT
  // The fixed part is held at 0.35 ns and the base legs and charge are solved so that the delay of LOW_CODE is
  // 1.00 ns plus FRACTION steps and the next code's is one step less. A placement that leaves less than one base leg
  // counts as a failure, because the model's form cannot give that step at that code with this fixed part.
  localparam real FIXED_NS = 0.35;
  localparam real UNIT_UA  = 1.7;
  localparam real STEP_NS  = STEP_PS / 1000.0;
  localparam real LEGS     = (1.0 + FRACTION * STEP_NS - FIXED_NS) / STEP_NS - 1.0;  // base plus LOW_CODE
  localparam real BASE     = LEGS - LOW_CODE;
  localparam real CHARGE   = STEP_NS * LEGS * (LEGS + 1.0) * UNIT_UA;

  // STIMULUS TIMING
  localparam real FIRST_NS    = 5.0;
  localparam real PERIOD_NS   = 25.0;  // 40 MHz
  localparam real REF_NS      = 1.000;
  localparam real CAL_NS      = 20.0;  // cal moves 20 ns after a trigger, past the window's end
  localparam int  PERIODS     = 40;
  localparam int  SEARCH_ENDS = 8;     // cal's sample, the start, five bit trials and the rounding trial
  localparam int  END_LIMIT   = 12;

  logic       trig, ref_in, cal, rst_n;
  logic       window, early, half, done;
  logic [4:0] code;
  real        delay_ns;

  realtime last_trig, last_ref, last_fall;
  string   label;

  meagate_model #(
      .T_FIXED_NS(FIXED_NS),
      .Q_STAGE_FC(CHARGE),
      .I_UNIT_UA (UNIT_UA),
      .N_BASE    (BASE),
      .T_FLIP_NS (0.0)
  ) model (
      .trig    (trig),
      .ref_in  (ref_in),
      .code    (code),
      .half    (half),
      .hit     (1'b0),
      .open    (),
      .window  (window),
      .holdoff (),
      .early   (early),
      .delay_ns(delay_ns)
  );

  // The logic steps on the window's fall, through an inverter as in the circuit.
  trim_sar dut (
      .clk  (!window),
      .rst_n(rst_n),
      .cal  (cal),
      .early(early),
      .code (code),
      .half (half),
      .done (done)
  );

  assign found = code;

  // TRIGGER AND REFERENCE
  initial begin
    trig = 1'b0;
    #(FIRST_NS);
    repeat (PERIODS) begin
      trig = 1'b1;
      #(TRIGGER_NS) trig = 1'b0;
      #(PERIOD_NS - TRIGGER_NS);
    end
  end

  initial begin
    ref_in = 1'b0;
    #(FIRST_NS + REF_NS);
    repeat (PERIODS) begin
      ref_in = 1'b1;
      #(4.0) ref_in = 1'b0;
      #(PERIOD_NS - 4.0);
    end
  end

  always @(posedge trig) last_trig = $realtime;
  always @(posedge ref_in) last_ref = $realtime;
  always @(negedge window) last_fall = $realtime;

  // CHECKS
  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("failure: %s: %s", label, what);
    end
  endtask

  // The outputs may move only on a window's fall, and only once the arbiter has decided in that period.
  always @(code or half or done) begin
    if (rst_n === 1'b1) begin
      check($realtime == last_fall,
            $sformatf("code %0d half %0d done %0d changed at %0.3f ns, not at a window's end", code, half, done,
                      $realtime));
      check(last_ref > last_trig, $sformatf("stepped at %0.3f ns before the period's ref edge", $realtime));
    end
  end

  task automatic check_reset(input string when);
    check(code === 5'b10000 && half === 1'b0 && done === 1'b0,
          $sformatf("%s: code %b half %b done %b, not code 10000 with half and done low", when, code, half, done));
  endtask

  // SEARCH
  // cal rises CAL_NS after a trigger, and the window ends after it are counted up to the one that raises done.
  // Each one is checked against the step that the arbiter's decision calls for.
  logic [4:0] code_before;
  logic       early_before, half_before, done_before;

  always @(negedge window) begin
    code_before  = code;
    half_before  = half;
    done_before  = done;
    early_before = early;
  end

  task automatic check_step(input int ends);
    logic [4:0] expected;
    int         bit_index;
    expected = code_before;
    if (ends == 1) begin
      check(code === code_before && half === half_before && done === done_before,
            $sformatf("window end 1, cal's sample: code %b half %b done %b moved from %b %b %b", code, half, done,
                      code_before, half_before, done_before));
      return;
    end
    if (ends == 2) expected = 5'b10000;
    else if (ends <= 7) begin
      bit_index = 7 - ends;
      if (early_before) expected[bit_index] = 1'b0;
      if (bit_index > 0) expected[bit_index-1] = 1'b1;
    end else if (!early_before && code_before != 5'd31) expected = code_before + 5'd1;
    check(code === expected && half === (ends == 7) && done === (ends == 8),
          $sformatf("window end %0d of the search, early %b: code %b half %b done %b, expected code %b", ends,
                    early_before, code, half, done, expected));
  endtask

  task automatic count_ends(output int ends);
    ends = 0;
    while (ends < END_LIMIT) begin
      @(negedge window);
      #0.001;
      ends = ends + 1;
      if (ends <= SEARCH_ENDS) check_step(ends);
      if (done === 1'b1 && ends > 1) break;  // a done left from an earlier search holds through cal's sample
    end
  endtask

  task automatic start_cal;
    @(posedge trig);
    #(CAL_NS) cal = 1'b1;
  endtask

  task automatic end_cal;
    @(posedge trig);
    #(CAL_NS) cal = 1'b0;
  endtask

  task automatic check_search(input int ends, input string what);
    check(done === 1'b1 && ends == SEARCH_ENDS,
          $sformatf("%s: done %b after %0d window ends, expected high after %0d", what, done, ends, SEARCH_ENDS));
    check(code === 5'(EXPECTED) && half === 1'b0,
          $sformatf("%s: ended on code %0d half %b, expected code %0d", what, code, half, EXPECTED));
  endtask

  task automatic plain_search(input string what);
    int ends;
    start_cal;
    fork
      end_cal;
      count_ends(ends);
    join
    check_search(ends, what);
  endtask

  // cal pulses before the opening, across a window's end and across a trigger, then is held high past done.
  task automatic pulse_cal;
    end_cal;
    @(posedge trig);
    #0.5 cal = 1'b1;
    #2.0 cal = 1'b0;
    @(posedge trig);
    #8.0 cal = 1'b1;
    #10.0 cal = 1'b0;
    @(posedge trig);
    #20.0 cal = 1'b1;
    #10.0 cal = 1'b0;
    @(posedge trig);
    #8.0 cal = 1'b1;
  endtask

  task automatic disturbed_search;
    int ends;
    logic [4:0] settled;
    start_cal;
    fork
      pulse_cal;
      count_ends(ends);
    join
    check_search(ends, "search with cal pulses");
    settled = code;
    repeat (4) @(posedge trig);
    check(code === settled && done === 1'b1 && cal === 1'b1,
          $sformatf("cal held high after done: code %0d done %b, expected code %0d with done high", code, done,
                    settled));
    end_cal;
    plain_search("search after cal was held");
  endtask

  task automatic reset_search;
    int ends;
    start_cal;
    fork
      end_cal;
      begin
        ends = 0;
        repeat (RESET_AFTER) begin
          @(negedge window);
          ends = ends + 1;
        end
      end
    join
    @(posedge trig);
    #8.0 rst_n = 1'b0;
    #0.001 check_reset($sformatf("reset after %0d window ends", RESET_AFTER));
    #8.0 check_reset("at the reset's release, past a window's end");
    rst_n = 1'b1;
    repeat (3) @(posedge trig);
    check_reset("three periods after the reset with cal low");
    plain_search("search after the reset");
  endtask

  // SCENARIO
  initial begin
    label = $sformatf("step %0.0f ps, 1.00 ns at %0.2f from code %0d toward %0d, %0.1f ns trigger", STEP_PS,
                      FRACTION, LOW_CODE, LOW_CODE + 1, TRIGGER_NS);
    if (SCENARIO == CAL_DURING) label = {label, ", cal during the search"};
    if (SCENARIO == RESET_MID) label = {label, $sformatf(", reset after %0d window ends", RESET_AFTER)};
    cal   = 1'b0;
    rst_n = 1'b0;
    #20 rst_n = 1'b1;

    check(BASE >= 1.0, $sformatf("model placement leaves %0.2f base legs", BASE));
    #0.001;
    check_reset("after the first reset");

    case (SCENARIO)
      CAL_DURING: disturbed_search;
      RESET_MID:  reset_search;
      default:    plain_search("search");
    endcase

    // The model's delay at the code found must be the one the placement meant.
    if (code === 5'(EXPECTED) && (EXPECTED == LOW_CODE || EXPECTED == LOW_CODE + 1))
      check(delay_ns - 1.0 - (FRACTION - (EXPECTED - LOW_CODE)) * STEP_NS < 1e-6 &&
            delay_ns - 1.0 - (FRACTION - (EXPECTED - LOW_CODE)) * STEP_NS > -1e-6,
            $sformatf("model delay %0.4f ns at code %0d does not match the placement", delay_ns, code));

    finished = finished + 1;
  end

endmodule
