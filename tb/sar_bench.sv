`timescale 1ns / 1ps

module sar_bench;

  import sar_tally::*;

  localparam int  CASES    = 93;
  localparam real LIMIT_NS = 1100.0;  // past the last of each case's 40 triggers

  function automatic real step_ps(input int s);  // local steps of tt, ss and ff at 1.00 ns
    return s == 0 ? 20.0 : s == 1 ? 27.0 : 33.0;
  endfunction

  function automatic int low_code(input int p);
    case (p)
      0: return 0;
      1: return 7;
      2: return 8;
      3: return 15;
      4: return 16;
      5: return 23;
      default: return 30;
    endcase
  endfunction

  // With a fixed part of 0.35 ns, the pairs above code 16 cannot have a 27 or 33 ps step.
  function automatic int pairs_at(input int s);
    return s == 0 ? 7 : 5;
  endfunction

  function automatic real placement(input int f);
    return f == 0 ? 0.1 : f == 1 ? 0.4 : f == 2 ? 0.6 : 0.9;
  endfunction

  function automatic real trigger_ns(input int w);
    return w == 0 ? 0.5 : w == 1 ? 1.0 : 20.0;
  endfunction

  // ROUNDING BETWEEN TWO CODES
  for (genvar s = 0; s < 3; s++) begin : rounding
    for (genvar p = 0; p < 7; p++) begin : pair
      if (p < pairs_at(s)) begin : fits
        for (genvar f = 0; f < 4; f++) begin : at
          sar_case #(
              .STEP_PS (step_ps(s)),
              .LOW_CODE(low_code(p)),
              .FRACTION(placement(f)),
              .EXPECTED(low_code(p) + (f >= 2 ? 1 : 0))
          ) run (
              .found()
          );
        end
      end
    end
  end

  // BEYOND THE RANGE
  for (genvar f = 0; f < 2; f++) begin : beyond
    sar_case #(
        .STEP_PS (20.0),
        .LOW_CODE(0),
        .FRACTION(f == 0 ? -1.5 : -10.0),
        .EXPECTED(0)
    ) below (
        .found()
    );

    sar_case #(
        .STEP_PS (20.0),
        .LOW_CODE(30),
        .FRACTION(f == 0 ? 2.5 : 10.0),
        .EXPECTED(31)
    ) above (
        .found()
    );
  end

  // TRIGGER WIDTH
  for (genvar s = 0; s < 3; s++) begin : width
    for (genvar w = 0; w < 3; w++) begin : pulse
      sar_case #(
          .STEP_PS   (step_ps(s)),
          .LOW_CODE  (15),
          .FRACTION  (0.6),
          .EXPECTED  (16),
          .TRIGGER_NS(trigger_ns(w))
      ) run (
          .found()
      );
    end
  end

  // CAL DURING A SEARCH
  for (genvar s = 0; s < 3; s++) begin : cal_during
    sar_case #(
        .STEP_PS (step_ps(s)),
        .LOW_CODE(15),
        .FRACTION(0.4),
        .EXPECTED(15),
        .SCENARIO(CAL_DURING)
    ) run (
        .found()
    );
  end

  // RESET DURING A SEARCH, IN THE ROUNDING TRIAL AND AFTER DONE
  for (genvar s = 0; s < 3; s++) begin : reset
    for (genvar r = 0; r < 3; r++) begin : after
      sar_case #(
          .STEP_PS    (step_ps(s)),
          .LOW_CODE   (7),
          .FRACTION   (0.6),
          .EXPECTED   (8),
          .SCENARIO   (RESET_MID),
          .RESET_AFTER(r == 0 ? 3 : r == 1 ? 7 : 9)
      ) run (
          .found()
      );
    end
  end

  // TALLY
  initial begin
    #(LIMIT_NS);
    if (finished != CASES) begin
      $display("failure: %0d of %0d cases finished", finished, CASES);
      failures = failures + 1;
    end
    $display("cases = %0d", CASES);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
