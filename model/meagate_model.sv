// Real-number model of meagate's gate opening, window, hold-off and early/late arbiter.
`timescale 1ns / 1ps

module meagate_model #(
    parameter real T_FIXED_NS   = 0.49,  // fixed part of the opening (defaults: the tt span, 0.70 to 1.30 ns)
    parameter real Q_STAGE_FC   = 15.2,  // charge of the starved stage's ramp to its trip
    parameter real I_UNIT_UA    = 1.7,   // current of one leg unit
    parameter real N_BASE       = 11.0,  // leg units that are always on
    parameter real T_FLOOR_NS   = 0.0,   // earliest opening that the precharge interlock allows
    parameter real T_WINDOW_NS  = 12.0,  // opening to close
    parameter real T_HOLDOFF_NS = 7.3,   // hit to the end of the hold-off
    parameter real T_FLIP_NS    = 0.0    // the arbiter says early while anode_a0 passes 50% before ref + T_FLIP_NS
) (
    input  logic       trig,     // rising edge starts a period
    input  logic       ref_in,   // the arbiter samples on its rising edge
    input  logic [4:0] code,
    input  logic       half,
    input  logic       hit,      // a detection: starts the hold-off while the window is open
    output logic       open,     // anode_a0 below 50% and the group armed
    output logic       window,   // from the opening to the close
    output logic       holdoff,
    output logic       early,    // the arbiter's decision at the last ref edge
    output real        delay_ns  // opening delay of the code and half applied now
);

  // OPENING DELAY
  // The fixed part is the trigger latch, the delay line's unstarved part, pd and kick and the anode's fall to 50%.
  // The starved part is the charge that the starved stage's ramp gives up before its output trips, over the current
  // of the base units, the code's binary legs and the half-weight leg. fC over uA is ns. The pull-down waits for the
  // row's pull-up gates to be precharged, so no code opens before T_FLOOR_NS.
  function automatic real opening_delay(input logic [4:0] c, input logic h);
    real ramped;
    ramped = T_FIXED_NS + Q_STAGE_FC / (I_UNIT_UA * (N_BASE + real'(c) + (h ? 0.5 : 0.0)));
    return ramped > T_FLOOR_NS ? ramped : T_FLOOR_NS;
  endfunction

  realtime opened_at;  // when the current period's anode passed 50%, or -1 before it has
  realtime ref_at;     // the last rising edge of ref
  real     d_trig;     // the delay set at the last trigger
  // Each event toggles when its time comes. They start at 0 in their declarations, because an assignment in the
  // initial block is itself a change at time 0 and would fire every event block once.
  logic    open_event = 1'b0;
  logic    close_event = 1'b0;
  logic    rearm_event = 1'b0;
  logic    decide_event = 1'b0;

  assign delay_ns = opening_delay(code, half);

  initial begin
    open      = 1'b0;
    window    = 1'b0;
    holdoff   = 1'b0;
    early     = 1'b0;
    opened_at = -1.0;
    ref_at    = 0.0;
  end

  // OPENING AND WINDOW
  // The code and half in place at the trigger set the delay, as the delay line's legs are steered before it fires.
  always @(posedge trig) begin
    d_trig = opening_delay(code, half);
    opened_at = -1.0;
    open_event <= #(d_trig) ~open_event;
  end

  always @(open_event) begin
    opened_at = $realtime;
    window = 1'b1;
    open = !holdoff;
    close_event <= #(T_WINDOW_NS) ~close_event;
  end

  always @(close_event) begin
    window = 1'b0;
    open   = 1'b0;
  end

  // HOLD-OFF
  // A hit closes the group for the hold-off; it re-arms only if the window is still open then.
  always @(posedge hit) begin
    if (open && !holdoff) begin
      holdoff = 1'b1;
      open    = 1'b0;
      rearm_event <= #(T_HOLDOFF_NS) ~rearm_event;
    end
  end

  always @(rearm_event) begin
    holdoff = 1'b0;
    open    = window;
  end

  // ARBITER
  // The decision is known T_FLIP_NS after ref (at once if T_FLIP_NS is negative), and holds until the next one.
  always @(posedge ref_in) begin
    ref_at = $realtime;
    decide_event <= #(T_FLIP_NS > 0.0 ? T_FLIP_NS : 0.0) ~decide_event;
  end

  always @(decide_event) early = (opened_at >= 0.0) && (opened_at < ref_at + T_FLIP_NS);

endmodule
