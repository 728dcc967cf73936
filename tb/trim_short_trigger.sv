`timescale 1ns / 1ps

module trim_short_trigger;

  import sar_tally::*;

  localparam int  STEPS      = 3;
  localparam int  PLACEMENTS = 4;
  localparam real LIMIT_NS   = 1100.0;

  int mismatches = 0;

  function automatic real step_ps(input int s);  // local steps of tt, ss and ff at 1.00 ns
    return s == 0 ? 20.0 : s == 1 ? 27.0 : 33.0;
  endfunction

  function automatic real placement(input int f);
    return f == 0 ? 0.1 : f == 1 ? 0.4 : f == 2 ? 0.6 : 0.9;
  endfunction

  // SEARCHES WITH 1 NS AND 4 NS PULSES
  for (genvar s = 0; s < STEPS; s++) begin : step
    for (genvar f = 0; f < PLACEMENTS; f++) begin : at
      wire [4:0] short_code, long_code;

      sar_case #(
          .STEP_PS   (step_ps(s)),
          .LOW_CODE  (15),
          .FRACTION  (placement(f)),
          .EXPECTED  (f >= 2 ? 16 : 15),
          .TRIGGER_NS(1.0)
      ) short_pulses (
          .found(short_code)
      );

      sar_case #(
          .STEP_PS   (step_ps(s)),
          .LOW_CODE  (15),
          .FRACTION  (placement(f)),
          .EXPECTED  (f >= 2 ? 16 : 15),
          .TRIGGER_NS(4.0)
      ) long_pulses (
          .found(long_code)
      );

      initial begin
        #(LIMIT_NS - 1.0);
        if (short_code !== long_code) mismatches = mismatches + 1;
        $display("result %0.0f %0.2f %0d %0d", step_ps(s), placement(f), short_code, long_code);
      end
    end
  end

  // TALLY
  initial begin
    #(LIMIT_NS);
    if (finished != 2 * STEPS * PLACEMENTS) begin
      $display("failure: %0d of %0d searches finished", finished, 2 * STEPS * PLACEMENTS);
      failures = failures + 1;
    end
    $display("failures = %0d", failures);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
