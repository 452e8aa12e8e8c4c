// Vector wrapper that lets ngspice's d_cosim drive the sequencer through one input and one output vector.

`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic [4:0]  ins,      // {mode[1:0], rstn, restart, cmp}
  output logic [12:0] outs      // {s_refp, s_refn, s_ntcp, s_ntcn, s_oa, s_ob, cal1, del1, cal2, del2, cal3, pre, out}
);

  // An input bridge reports an edge between its two thresholds as unknown, and
  // Verilog would count 0->x and x->1 as two rising edges. Unknown reads as 0 here.
  logic [4:0] known;

  assign known = {ins[4] === 1'b1, ins[3] === 1'b1, ins[2] === 1'b1, ins[1] === 1'b1, ins[0] === 1'b1};

  sequencer core (
    .mode    (known[4:3]),
    .rstn    (known[2]),
    .restart (known[1]),
    .cmp     (known[0]),
    .s_refp  (outs[12]),
    .s_refn  (outs[11]),
    .s_ntcp  (outs[10]),
    .s_ntcn  (outs[9]),
    .s_oa    (outs[8]),
    .s_ob    (outs[7]),
    .cal1    (outs[6]),
    .del1    (outs[5]),
    .cal2    (outs[4]),
    .del2    (outs[3]),
    .cal3    (outs[2]),
    .pre     (outs[1]),
    .out     (outs[0])
  );

  // PROGRESS
  // A whole-circuit run takes minutes, so each phase start is reported in the run's log.
  always @(core.phase or core.run_n)
    if (core.run_n)
      $display("sequencer: phase %0d from %0.1f us", core.phase, $realtime / 1000.0);

endmodule
