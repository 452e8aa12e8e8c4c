// Self-checking bench of the sequencer against a reference model, with a reset test for unknown outputs.

`timescale 1ns / 1ps

module sequencer_tb;

  // DUT
  logic [1:0] mode;
  logic       rstn, restart, cmp;
  logic       s_refp, s_refn, s_ntcp, s_ntcn, s_oa, s_ob;
  logic       cal1, del1, cal2, del2, cal3, pre, out;

  sequencer dut (.*);

  // REFERENCE MODEL
  // Counts rising comparator edges since the last reset. A phase holds N_p packets,
  // which are N_p/2 comparator cycles, and each cycle opens with a rising edge.
  int unsigned rises;
  int unsigned cycles_per_phase;
  bit          running;

  function automatic int unsigned packets(input logic [1:0] m);
    return (m == 2'b01 || m == 2'b10) ? 16 : 65536;
  endfunction

  function automatic int unsigned model_phase();
    return (rises / cycles_per_phase) % 3;
  endfunction

  always @(posedge cmp or negedge rstn or posedge restart) begin
    if (!rstn || restart) begin
      rises   = 0;
      running = 1'b0;
    end else begin
      rises   = rises + 1;
    end
  end

  // OUT is low while the loop is reset and then has an edge wherever the level
  // rule below changes, so its level is the rule's, inverted when CMP was high at
  // the release.
  logic polarity;

  always @(posedge rstn or negedge restart)
    if (rstn && !restart) polarity = cmp;

  // Every change of OUT within one CMP edge's time step is counted, so a pulse of
  // zero width between the edge and the registers' update is seen.
  int out_changes;

  always @(out) out_changes++;

  // CHECKS
  int failures;
  int reset_unknown;
  bit reset_seen;

  task automatic expect_bit(input string name, input logic got, input logic want);
    if (got !== want) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %0t ns: %s = %b, expected %b (phase %0d, rises %0d, cmp %b)",
                 $time, name, got, want, model_phase(), rises, cmp);
    end
  endtask

  task automatic check_outputs();
    logic run_n;
    logic odd;
    int unsigned phase;
    logic [12:0] outputs;

    outputs = {s_refp, s_refn, s_ntcp, s_ntcn, s_oa, s_ob, cal1, del1, cal2, del2, cal3, pre, out};
    if (reset_seen && $isunknown(outputs)) begin
      reset_unknown++;
      if (reset_unknown <= 5) $display("UNKNOWN %0t ns: outputs %b", $time, outputs);
    end
    if (!reset_seen) return;

    run_n = rstn & ~restart;
    odd   = rises[0];
    phase = run_n ? model_phase() : 0;

    expect_bit("pre", pre, ~run_n);
    expect_bit("del2", del2, run_n & cmp);
    expect_bit("cal1", cal1, run_n & cmp);
    expect_bit("del1", del1, run_n & ~cmp);
    expect_bit("cal2", cal2, run_n & ~cmp & ~odd);
    expect_bit("cal3", cal3, run_n & ~cmp & odd);
    expect_bit("s_oa", s_oa, ~cmp);
    if (!run_n) expect_bit("out", out, 1'b0);
    expect_bit("s_ob", s_ob, (mode == 2'b10) ? ~cmp : 1'b0);

    // one plate switch at a time: low terminal while the current goes up
    case (phase)
      0: begin
        expect_bit("s_refp", s_refp, 1'b0);
        expect_bit("s_refn", s_refn, ~cmp);
        expect_bit("s_ntcp", s_ntcp, cmp);
        expect_bit("s_ntcn", s_ntcn, 1'b0);
        if (run_n) expect_bit("out", out, cmp ^ polarity);
      end
      1: begin
        expect_bit("s_refp", s_refp, ~cmp);
        expect_bit("s_refn", s_refn, cmp);
        expect_bit("s_ntcp", s_ntcp, 1'b0);
        expect_bit("s_ntcn", s_ntcn, 1'b0);
        expect_bit("out", out, odd ^ polarity);
      end
      default: begin
        expect_bit("s_refp", s_refp, 1'b0);
        expect_bit("s_refn", s_refn, 1'b0);
        expect_bit("s_ntcp", s_ntcp, ~cmp);
        expect_bit("s_ntcn", s_ntcn, cmp);
        expect_bit("out", out, odd ^ polarity);
      end
    endcase
  endtask

  // STIMULUS
  int unsigned seed = 32'd20261221;

  task automatic settle_and_check();
    #5 check_outputs();
  endtask

  task automatic toggle_cmp(input int count);
    repeat (count) begin
      #($urandom(seed) % 40 + 20);
      out_changes = 0;
      cmp = ~cmp;
      settle_and_check();
      if (out_changes > 1) begin
        failures++;
        if (failures <= 20)
          $display("FAIL %0t ns: OUT changed %0d times at one CMP edge (phase %0d, rises %0d)",
                   $time, out_changes, model_phase(), rises);
      end
    end
  endtask

  task automatic reset_with(input logic [1:0] new_mode, input logic cmp_level);
    #13 rstn = 1'b0;
    settle_and_check();
    mode = new_mode;
    cmp  = cmp_level;
    cycles_per_phase = packets(new_mode) / 2;
    settle_and_check();
    #17 rstn = 1'b1;
    reset_seen = 1'b1;
    settle_and_check();
  endtask

  initial begin
    failures = 0;
    reset_unknown = 0;
    reset_seen = 1'b0;
    rises = 0;
    mode = 2'b01;
    cycles_per_phase = packets(2'b01) / 2;
    cmp = 1'b0;
    restart = 1'b0;
    rstn = 1'b1;

    // short phases, both starting levels, several full cycles of three phases
    reset_with(2'b01, 1'b0);
    toggle_cmp(400);
    reset_with(2'b01, 1'b1);
    toggle_cmp(400);

    // doubled pedestal
    reset_with(2'b10, 1'b0);
    toggle_cmp(300);

    // reset in the middle of a phase, in an up and in a down sub-period
    toggle_cmp(37);
    reset_with(2'b01, cmp);
    toggle_cmp(100);
    reset_with(2'b01, ~cmp);
    toggle_cmp(100);

    // watchdog restart during each level
    repeat (4) begin
      toggle_cmp($urandom(seed) % 50 + 1);
      #7 restart = 1'b1;
      settle_and_check();
      #11 restart = 1'b0;
      settle_and_check();
      toggle_cmp(80);
    end

    // product phases: the first boundary after 65,536 packets
    reset_with(2'b00, 1'b0);
    toggle_cmp(65536 + 100);
    reset_with(2'b11, 1'b1);
    toggle_cmp(200);

    $display("failures = %0d", failures);
    $display("reset_unknown = %0d", reset_unknown);
    $finish;
  end

endmodule
