module eritau_controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       trim_ovr,
    input  logic [3:0] trim_in,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    output logic       ladder_en,
    output logic       rst,
    output logic       smp,
    output logic       sel_in,
    output logic       sel_t16,
    output logic       sel_t128,
    output logic       az,
    output logic       ocm,
    output logic       amp,
    output logic       strobe_en,
    output logic       strobe_both,
    output logic [3:0] trim,
    output logic       sign,
    output logic [6:0] code,
    output logic       valid,
    output logic       trimmed
);

  localparam logic [7:0] LAST_SLOT = 8'd159;
  // The park lets the return mirror's gate and cm recover from the end of the growth before az
  // closes: after an undecided frame the output, left floating on a mirror still off balance,
  // ramped by 250 mV in the half clock before az closed onto it.
  localparam logic [7:0] PARK_END = 8'd16;
  localparam logic [7:0] ZERO_END = 8'd60;
  localparam logic [7:0] AMP_SLOT = 8'd64;
  localparam logic [7:0] FIRST_STROBE = 8'd65;
  localparam logic [7:0] TAIL_COUNT = 8'd191;
  localparam logic [7:0] FULL_COUNT = 8'd192;
  localparam logic signed [9:0] TARGET = 10'sd66;
  localparam logic [3:0] MID_CODE = 4'b1000;

  typedef enum logic [2:0] {
    AUTOZERO,
    TAP16,
    TAP128,
    CONVERT,
    STANDBY
  } frame_t;

  // switch bits
  localparam int RST = 0;
  localparam int SMP = 1;
  localparam int SEL_IN = 2;
  localparam int SEL_T16 = 3;
  localparam int SEL_T128 = 4;
  localparam int AZ = 5;
  localparam int OCM = 6;
  localparam int AMP = 7;
  localparam logic [7:0] RESET_SWITCHES = 8'b0110_0001;

  function automatic logic converting(frame_t kind);
    return kind == TAP16 || kind == TAP128 || kind == CONVERT;
  endfunction

  function automatic logic [7:0] frame_switches(frame_t kind, logic [7:0] slot, logic decided);
    logic [7:0] closed;
    closed = '0;
    if (kind == STANDBY || slot < PARK_END) begin
      closed[RST] = 1'b1;
      closed[OCM] = 1'b1;
    end else if (kind == AUTOZERO || slot < ZERO_END) begin
      closed[RST] = 1'b1;
      closed[AZ]  = 1'b1;
    end else if (slot == ZERO_END) begin
      closed[RST] = 1'b1;
      closed[OCM] = 1'b1;
    end else if (slot < AMP_SLOT) begin
      closed[SMP] = 1'b1;
      closed[OCM] = 1'b1;
      case (kind)
        TAP16:   closed[SEL_T16] = 1'b1;
        TAP128:  closed[SEL_T128] = 1'b1;
        default: closed[SEL_IN] = 1'b1;
      endcase
    end else if (decided) begin
      closed[RST] = 1'b1;
      closed[OCM] = 1'b1;
    end else begin
      closed[AMP] = 1'b1;
    end
    return closed;
  endfunction

  // reset release synchronizer
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // frame state
  logic [7:0] slot;
  frame_t     kind;
  frame_t     last_kind;
  logic       fresh;
  logic [1:0] settle;

  // search state
  logic [1:0] bit_index;
  logic [3:0] trial;
  logic [3:0] best;
  logic [8:0] best_error;
  logic [7:0] count16;

  // counter state
  logic       decided;
  logic       hit_sign;
  logic [7:0] half_count;

  // result and switch registers
  logic [3:0] trim_q;
  logic       trimmed_q;
  logic       sign_q;
  logic [6:0] code_q;
  logic       valid_q;
  logic [7:0] closing;
  logic [7:0] closed_fall;
  logic       cmp_hi_fall;
  logic       cmp_lo_fall;
  logic       ladder_q;
  logic       strobe_q;
  logic       both_q;

  // slot and strobe decisions
  logic       frame_end;
  logic [7:0] slot_next;
  logic       search_frame;
  logic       counting;
  logic       rise_hit;
  logic       fall_hit;
  logic       hit;
  logic       hit_hi;
  logic [7:0] hit_count;
  logic [8:0] twice;

  assign frame_end = slot == LAST_SLOT;
  assign slot_next = frame_end ? 8'd0 : slot + 8'd1;
  assign search_frame = kind == TAP16 || kind == TAP128;
  assign counting = converting(kind) && !decided && slot >= FIRST_STROBE;
  // Both window comparators set at once is no decision: the sample can't be above vthp and
  // below vthn together, and the next strobe decides again.
  assign rise_hit = cmp_hi_fall ^ cmp_lo_fall;
  assign fall_hit = cmp_hi ^ cmp_lo;
  assign twice = {slot, 1'b0};

  // A rising-edge strobe is read from the falling-edge capture, a falling-edge strobe
  // (search frames only) straight from the latch at the next rising edge.
  always_comb begin
    hit = 1'b0;
    hit_hi = 1'b0;
    hit_count = '0;
    if (counting && rise_hit) begin
      hit = 1'b1;
      hit_hi = cmp_hi_fall;
      hit_count = 8'(twice - 9'd129);
    end else if (counting && search_frame && fall_hit) begin
      hit = 1'b1;
      hit_hi = cmp_hi;
      hit_count = 8'(twice - 9'd128);
    end
  end

  // last strobe of a frame comes at the first edge of the next one
  logic       tail;
  logic [7:0] final_count;
  logic       final_hi;

  assign tail = slot == 8'd0 && converting(last_kind);
  assign final_count = decided ? half_count : (rise_hit ? TAIL_COUNT : FULL_COUNT);
  assign final_hi = decided ? hit_sign : rise_hit & cmp_hi_fall;

  // search step
  logic signed [9:0] difference;
  logic signed [9:0] deviation;
  logic [8:0]        error;
  logic              keep;
  logic              better;
  logic [3:0]        new_best;
  logic [3:0]        kept_trial;
  logic [3:0]        next_trial;

  assign difference = $signed({2'b00, final_count}) - $signed({2'b00, count16});
  assign deviation = difference - TARGET;
  assign error = deviation < 0 ? 9'(-deviation) : 9'(deviation);
  assign keep = difference > TARGET;
  assign better = error <= best_error;
  assign new_best = better ? trial : best;
  assign kept_trial = keep ? trial : trial & ~(4'b0001 << bit_index);
  assign next_trial = kept_trial | (4'b0001 << (bit_index - 2'd1));

  // next frame
  frame_t     kind_next;
  logic [1:0] settle_next;
  logic       start_search;
  logic       override_done;

  always_comb begin
    kind_next = kind;
    settle_next = settle;
    start_search = 1'b0;
    override_done = 1'b0;
    if (fresh) begin
      kind_next = AUTOZERO;
    end else if (!trimmed_q && kind == AUTOZERO) begin
      if (trim_ovr) begin
        override_done = 1'b1;
        if (en) kind_next = CONVERT;
        else kind_next = STANDBY;
      end else begin
        start_search = 1'b1;
        kind_next = TAP16;
      end
    end else if (kind == TAP16) begin
      kind_next = TAP128;
    end else if (kind == TAP128 && bit_index != 2'd0) begin
      kind_next = TAP16;
    end else if (kind == TAP128 && en) begin
      // The final code comes in slot 1 of the next frame, and changing it moves the OTA's
      // offset; a whole-frame auto-zero absorbs that step before the first conversion.
      kind_next = AUTOZERO;
    end else if (!en) begin
      kind_next = STANDBY;
    end else if (kind == STANDBY) begin
      kind_next = AUTOZERO;
      settle_next = 2'd1;
    end else if (settle != 2'd0) begin
      kind_next = AUTOZERO;
      settle_next = settle - 2'd1;
    end else begin
      kind_next = CONVERT;
    end
  end

  // switches, ladder and strobes for the next slot
  frame_t kind_after;
  logic   decided_after;

  always_comb begin
    if (frame_end) kind_after = kind_next;
    else kind_after = kind;
  end

  assign decided_after = slot != 8'd0 && (decided || hit);

  logic [7:0] closing_next;
  logic       ladder_next;
  logic       strobe_next;

  assign closing_next = frame_switches(kind_after, slot_next, decided_after);
  assign ladder_next = kind != STANDBY;
  assign strobe_next = converting(kind) && slot >= AMP_SLOT && !decided;

  // Most registers change on a few clocks of a frame, so each group runs on a gated
  // clock. Clock-pin energy of the flip-flops dominates the controller's power at 400 kHz.
  logic frame_clk;
  logic count_clk;
  logic switch_clk;
  logic fall_clk;
  logic capture_clk;

  eritau_clock_gate frame_gate (
      .clk(clk),
      .enable(frame_end || slot == 8'd0 || slot == 8'd1),
      .gated(frame_clk)
  );

  eritau_clock_gate count_gate (
      .clk(clk),
      .enable(hit || slot == 8'd0),
      .gated(count_clk)
  );

  eritau_clock_gate switch_gate (
      .clk(clk),
      .enable(closing_next != closing),
      .gated(switch_clk)
  );

  eritau_clock_gate #(.FALLING(1'b1)) fall_gate (
      .clk(clk),
      .enable(closing != closed_fall || ladder_next != ladder_q || strobe_next != strobe_q
              || search_frame != both_q),
      .gated(fall_clk)
  );

  eritau_clock_gate #(.FALLING(1'b1)) capture_gate (
      .clk(clk),
      .enable(strobe_q),
      .gated(capture_clk)
  );

  // slot counter
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) slot <= LAST_SLOT;
    else slot <= slot_next;
  end

  // frame sequence, search and result
  always_ff @(posedge frame_clk or negedge reset_n) begin
    if (!reset_n) begin
      kind <= AUTOZERO;
      last_kind <= AUTOZERO;
      fresh <= 1'b1;
      settle <= 2'd0;
      bit_index <= 2'd3;
      trial <= MID_CODE;
      best <= MID_CODE;
      best_error <= '1;
      count16 <= '0;
      trim_q <= MID_CODE;
      trimmed_q <= 1'b0;
      sign_q <= 1'b0;
      code_q <= '0;
      valid_q <= 1'b0;
    end else begin
      valid_q <= 1'b0;

      if (frame_end) begin
        last_kind <= kind;
        kind <= kind_next;
        settle <= settle_next;
        fresh <= 1'b0;
        if (start_search) begin
          trial <= MID_CODE;
          best <= MID_CODE;
          bit_index <= 2'd3;
          best_error <= '1;
          trim_q <= MID_CODE;
        end
        if (override_done) trimmed_q <= 1'b1;
        if (trim_ovr && (fresh || override_done || trimmed_q)) trim_q <= trim_in;
      end

      if (tail) begin
        case (last_kind)
          CONVERT: begin
            sign_q <= final_hi;
            code_q <= final_count[7:1];
            valid_q <= 1'b1;
          end
          TAP16: count16 <= final_count;
          TAP128: begin
            best <= new_best;
            if (better) best_error <= error;
            if (bit_index == 2'd0) begin
              trim_q <= new_best;
              trimmed_q <= 1'b1;
            end else begin
              trial <= next_trial;
              trim_q <= next_trial;
              bit_index <= bit_index - 2'd1;
            end
          end
          default: ;
        endcase
      end
    end
  end

  // decision of the frame under way
  always_ff @(posedge count_clk or negedge reset_n) begin
    if (!reset_n) begin
      decided <= 1'b0;
      hit_sign <= 1'b0;
      half_count <= '0;
    end else if (slot == 8'd0) begin
      decided <= 1'b0;
    end else begin
      decided <= 1'b1;
      hit_sign <= hit_hi;
      half_count <= hit_count;
    end
  end

  // switches open on the rising edge
  always_ff @(posedge switch_clk or negedge reset_n) begin
    if (!reset_n) closing <= RESET_SWITCHES;
    else closing <= closing_next;
  end

  // switches close and enables change on the falling edge
  always_ff @(negedge fall_clk or negedge reset_n) begin
    if (!reset_n) begin
      closed_fall <= RESET_SWITCHES;
      ladder_q <= 1'b1;
      strobe_q <= 1'b0;
      both_q <= 1'b0;
    end else begin
      closed_fall <= closing;
      ladder_q <= ladder_next;
      strobe_q <= strobe_next;
      both_q <= search_frame;
    end
  end

  // comparator decisions of the rising-edge strobes
  always_ff @(negedge capture_clk or negedge reset_n) begin
    if (!reset_n) begin
      cmp_hi_fall <= 1'b0;
      cmp_lo_fall <= 1'b0;
    end else begin
      cmp_hi_fall <= cmp_hi;
      cmp_lo_fall <= cmp_lo;
    end
  end

  // a switch opens with the rising-edge register and closes with the falling-edge one
  logic [7:0] closed;

  assign closed = closing & closed_fall;
  assign rst = closed[RST];
  assign smp = closed[SMP];
  assign sel_in = closed[SEL_IN];
  assign sel_t16 = closed[SEL_T16];
  assign sel_t128 = closed[SEL_T128];
  assign az = closed[AZ];
  assign ocm = closed[OCM];
  assign amp = closed[AMP];
  assign ladder_en = ladder_q;
  assign strobe_en = strobe_q;
  assign strobe_both = both_q;
  assign trim = trim_q;
  assign trimmed = trimmed_q;
  assign sign = sign_q;
  assign code = code_q;
  assign valid = valid_q;

endmodule

// The enable is held by a latch that is transparent while the gated edge cannot occur,
// so the gated clock never glitches.
module eritau_clock_gate #(
    parameter bit FALLING = 1'b0
) (
    input  logic clk,
    input  logic enable,
    output logic gated
);

  logic held;

  if (FALLING) begin : falling
    always_latch begin
      if (clk) held <= enable;
    end
    assign gated = clk | !held;
  end else begin : rising
    always_latch begin
      if (!clk) held <= enable;
    end
    assign gated = clk & held;
  end

endmodule
