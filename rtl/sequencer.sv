// Phase sequencer of igualperiod, clocked by accepted comparator edges alone.

`timescale 1ns / 1ps

module sequencer (
  input  logic [1:0] mode,      // 00 and 11 product, 01 short phases, 10 short phases with doubled pedestal
  input  logic       rstn,      // asynchronous, active low
  input  logic       restart,   // watchdog restart from the comparator, active high
  input  logic       cmp,       // accepted comparator output: current goes up while high

  output logic       s_refp,    // selector: C_s bottom plate to REFP
  output logic       s_refn,
  output logic       s_ntcp,
  output logic       s_ntcn,
  output logic       s_oa,      // pedestal unit A bottom plate to VBG (else VSS)
  output logic       s_ob,      // pedestal unit B, toggles in MODE 10 only

  output logic       cal1,      // isrc slots
  output logic       del1,
  output logic       cal2,
  output logic       del2,
  output logic       cal3,
  output logic       pre,       // every hold capacitor to its working point

  output logic       out        // period-modulated output to the host timer
);

  // PHASES
  localparam logic [1:0] PH_OFF = 2'd0;
  localparam logic [1:0] PH_REF = 2'd1;
  localparam logic [1:0] PH_NTC = 2'd2;

  logic        run_n;           // reset or restart
  logic [1:0]  phase;
  logic [14:0] cycles;          // comparator cycles in this phase, two packets each
  logic        odd;             // parity of the cycle, picks the copy cell calibrated in the down slot
  logic [14:0] last_cycle;
  logic        at_last;         // this rising edge ends the phase
  logic        out_rise;        // OUT's share of the rising edges
  logic        out_fall;        // OUT's share of the falling edges

  assign run_n = rstn & ~restart;

  // Short phases hold 16 packets, the product 65,536. Sixteen packets are four
  // turns of the copy-cell pattern, so the host's skip of 8 leaves two whole turns.
  always_comb begin
    if (mode == 2'b01 || mode == 2'b10) last_cycle = 15'd7;
    else                                 last_cycle = 15'h7fff;
  end

  assign at_last = (cycles == last_cycle);

  // STATE
  // Every register is cleared while RSTN is low or the watchdog restarts the loop,
  // so the first packet after either is the first of an offset phase.
  always_ff @(posedge cmp or negedge run_n) begin
    if (!run_n) begin
      phase  <= PH_OFF;
      cycles <= '0;
      odd    <= 1'b0;
    end else begin
      odd    <= ~odd;
      if (at_last) begin
        cycles <= '0;
        phase  <= (phase == PH_NTC) ? PH_OFF : phase + 2'd1;
      end else begin
        cycles <= cycles + 15'd1;
      end
    end
  end

  // SELECTOR
  // The bottom plate sits on the low terminal while the current goes up and on the
  // high one while it goes down, so every edge injects a packet against the new ramp.
  always_comb begin
    s_refp = 1'b0;
    s_refn = 1'b0;
    s_ntcp = 1'b0;
    s_ntcn = 1'b0;
    case (phase)
      PH_REF: begin
        s_refp = ~cmp;
        s_refn = cmp;
      end
      PH_NTC: begin
        s_ntcp = ~cmp;
        s_ntcn = cmp;
      end
      default: begin
        s_refn = ~cmp;
        s_ntcp = cmp;
      end
    endcase
  end

  assign s_oa = ~cmp;
  assign s_ob = (mode == 2'b10) ? ~cmp : 1'b0;

  // CURRENT SOURCE SLOTS
  assign pre  = ~run_n;
  assign del2 = run_n & cmp;
  assign cal1 = run_n & cmp;
  assign del1 = run_n & ~cmp;
  assign cal2 = run_n & ~cmp & ~odd;
  assign cal3 = run_n & ~cmp & odd;

  // OUTPUT
  // OUT toggles at every packet in the offset phase and at every second packet
  // elsewhere, so the offset phase is recognised by its shorter period. It has no
  // edge at the rising edges that open and close the offset phase. Every CMP edge
  // toggles at most one of two registers, one for each direction, and OUT is their
  // XOR, so it never pulses. A mux of CMP and a register clocked by CMP would pulse
  // at a boundary, where CMP arrives a clock-to-output delay before the select.
  always_ff @(posedge cmp or negedge run_n) begin
    if (!run_n)
      out_rise <= 1'b0;
    else if (!(at_last && (phase == PH_OFF || phase == PH_NTC)))
      out_rise <= ~out_rise;
  end

  always_ff @(negedge cmp or negedge run_n) begin
    if (!run_n)
      out_fall <= 1'b0;
    else if (phase == PH_OFF)
      out_fall <= ~out_fall;
  end

  assign out = out_rise ^ out_fall;

endmodule
