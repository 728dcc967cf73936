// Runs the model through the 32 trim codes and prints each code's opening delay.
`timescale 1ns / 1ps

module model_driver #(
    parameter real T_FIXED_NS = 0.49,
    parameter real Q_STAGE_FC = 15.2,
    parameter real I_UNIT_UA  = 1.7,
    parameter real N_BASE     = 11.0,
    parameter real T_FLOOR_NS = 0.0
);

  localparam real PERIOD_NS = 20.0;

  logic       trig = 1'b0;
  logic       ref_in = 1'b0;
  logic [4:0] code = 5'd0;
  logic       half = 1'b0;
  logic       hit = 1'b0;
  logic       open, window, holdoff, early;
  real        delay_ns;
  realtime    fired_at;
  int         c;

  meagate_model #(
      .T_FIXED_NS(T_FIXED_NS),
      .Q_STAGE_FC(Q_STAGE_FC),
      .I_UNIT_UA (I_UNIT_UA),
      .N_BASE    (N_BASE),
      .T_FLOOR_NS(T_FLOOR_NS)
  ) model (
      .trig(trig), .ref_in(ref_in), .code(code), .half(half), .hit(hit),
      .open(open), .window(window), .holdoff(holdoff), .early(early), .delay_ns(delay_ns)
  );

  // The delay is timed from the trigger to open, so the model's own event path is what is measured.
  initial begin
    for (c = 0; c < 32; c = c + 1) begin
      code = c[4:0];
      #(PERIOD_NS / 2);
      trig = 1'b1;
      fired_at = $realtime;
      @(posedge open);
      $display("code %0d delay_ns %.6f port_ns %.6f", c, $realtime - fired_at, delay_ns);
      #4 trig = 1'b0;
      wait (!window);
    end
    $finish;
  end

  initial begin
    #(40.0 * PERIOD_NS);
    $display("error: the model did not open in time");
    $fatal(1);
  end

endmodule
