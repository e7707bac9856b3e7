// Converter logic. A 10-bit ripple counter, clocked by the edge detector and
// cleared only by rst_n, counts oscillator edges. Every N clocks the frame
// timer takes the count since the previous boundary (modulo 1024), subtracts
// the zero code Z and clamps the result to an 8-bit code. On reset release or
// cal_req a calibration searches N so that the reference (sel_r) reads 204
// edges more than the open input, and keeps the open count as Z; with
// trim_load high N and Z come from trim_n and trim_zero instead.
//
// Frame timing. Clocks are the rising edges of clk. An edge of in that the
// first edge-detector flop samples first at clock j raises edge_in just after
// clock j, so the count includes it from clock j + 1 on. The boundary b of a
// frame is the clock at which frame rises and code changes, and the code
// covers exactly the edges first sampled at clocks b - N to b - 1, with the N
// taken at boundary b - N. The first clock in normal operation (after rst_n
// rises with trim_load high, or after a calibration) is a boundary that only
// takes the reference count, so the first strobe comes N clocks later.
//
// edge_in high on two consecutive clocks means two edges one sample apart, of
// which the counter sees one, so that frame reads 255. The pair belongs to the
// frame that holds its second edge.
//
// Calibration. A first guard of 128 clocks on the reference, then for each
// trial N (bit 9 set, bits 8 to 0 tried in turn) one reference frame and one
// open frame. The trials alternate their order, reference first for bits 8,
// 6, 4, 2 and 0 and open first for the others, so each trial's first frame
// follows the last trial's second frame on the same input and only its second
// frame follows a switch: 192 clocks on the open input with preset high for
// the first 48, or 80 clocks on the reference. The guards outlast the front
// end's settling. A back-to-back frame starts before the last trial's
// decision with the N that keeps its bit, and is shortened by that bit's
// weight when the bit is dropped. A bit is kept when D = C_ref - C_open <=
// 204, and the search stops at once when D rounds to 204, with the stopping
// trial's own open count as Z. When bit 0 is dropped, Z comes from one more
// open frame at the final N, which starts speculatively as the last trial
// ends. trim_load takes priority over cal_req and abandons a calibration.
//
// Fixed point. Counts, D and Z are in eighths of an edge. A frame end at
// boundary b whose last edge edge_in showed at clock k adds (b - k + 1/2) / s,
// s the mean of the last four edge intervals, and a reference frame start
// takes off the same. The last four edges at an open frame's start can still
// be reference edges, so the open frame takes (k1 - b0 - 1/2) / s for the part
// before its first edge k1, with s from the four intervals after k1, and
// counts its edges from k1 on. With 2 to 4 edges both ends use the mean of all
// intervals inside the frame, and with fewer the count is taken whole. Each
// fraction is rounded half up to eighths and saturates at 8 edges. Edge
// stamps are 11 bits, so a ring slower than one edge per 2048 clocks gives
// meaningless fractions. The divider takes 8 clocks. The decision falls 18
// clocks after the open frame of a reference-first trial ends, and 10 clocks
// after the reference frame of an open-first trial ends, whose open count is
// held from 18 clocks after its own frame. A reference frame that follows
// another takes the end fraction of that one as its start. cal_fail
// rises when the D at the final N misses 204 by more than one edge, or was
// never measured (no bit kept).

module qt_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        edge_in,
  input  logic        cal_req,
  input  logic        trim_load,
  input  logic [9:0]  trim_n,
  input  logic [12:0] trim_zero,
  output logic [7:0]  code,
  output logic        frame,
  output logic        cal_busy,
  output logic        cal_fail,
  output logic        sel_s,
  output logic        sel_r,
  output logic        preset,
  output logic        osc_en,
  output logic [9:0]  cal_n,
  output logic [12:0] cal_zero
);

  localparam logic [9:0]         ResetN      = 10'd700;
  localparam logic [9:0]         FirstTrial  = 10'b11_0000_0000;
  localparam logic [9:0]         FirstGuard  = 10'd127;
  localparam logic [9:0]         GuardRef    = 10'd79;
  localparam logic [9:0]         GuardOpen   = 10'd191;
  localparam logic [9:0]         PresetEnd   = 10'd144;
  localparam logic [4:0]         DivideClock = 5'd9;
  localparam logic [4:0]         Decision    = 5'd18;
  localparam logic [4:0]         RefDecision = 5'd10;
  localparam logic signed [15:0] Target      = 16'sd1632;
  localparam logic signed [15:0] StopLow     = 16'sd1628;
  localparam logic signed [15:0] StopHigh    = 16'sd1635;
  localparam logic signed [15:0] FailLow     = 16'sd1624;
  localparam logic signed [15:0] FailHigh    = 16'sd1640;

  typedef enum logic [2:0] {Run, RefGuard, Reference, OpenGuard, Open, Zero, Wrap} state_t;

  // Ripple counter
  logic [9:0] count;

  qt_tff stage0 (.clock(edge_in), .rst_n(rst_n), .q(count[0]));

  for (genvar i = 1; i < 10; i++) begin : ripple
    qt_tff stage (.clock(~count[i-1]), .rst_n(rst_n), .q(count[i]));
  end

  // Registers
  state_t      state;
  logic [9:0]  timer;
  logic [9:0]  last;
  logic [9:0]  n_word;
  logic [12:0] zero_word;
  logic        started;
  logic        edge_prev;
  logic        over;
  logic        busy;

  logic [9:0]  trial;
  logic [3:0]  bit_index;
  logic        have_base;
  logic        base_off;
  logic [4:0]  since_end;
  logic        open_first;
  logic        ref_pending;

  logic [10:0]       now;
  logic [4:0][10:0]  stamps;
  logic [2:0]        seen;
  logic [10:0]       first;
  logic [10:0]       first_span;
  logic [10:0]       frame_start;

  logic [9:0]  n_ref;
  logic [9:0]  n_open;
  logic [6:0]  ref_start;
  logic [6:0]  ref_end;
  logic [6:0]  open_start;
  logic signed [15:0] open_hold;
  logic [16:0] held_numerator;
  logic [10:0] held_span;

  logic [16:0] remainder;
  logic [17:0] divisor;
  logic [7:0]  quotient;
  logic [3:0]  steps;

  // Normal operation
  logic              boundary;
  logic              hit;
  logic              start;
  logic [9:0]        n_next;
  logic [12:0]       zero_next;
  logic [9:0]        frame_count;
  logic signed [14:0] excess;
  logic signed [14:0] rounded;
  logic [7:0]        clamped;

  assign boundary    = (timer == 10'd0);
  assign hit         = edge_in & edge_prev;
  assign start       = ~trim_load & (cal_req | (state == Run & busy));
  assign n_next      = trim_load ? trim_n : n_word;
  assign zero_next   = trim_load ? trim_zero : zero_word;
  assign frame_count = count - last;

  // Z has three fraction bits, so work in eighths and round half up
  assign excess  = $signed({2'b00, frame_count, 3'b000}) - $signed({2'b00, zero_word});
  assign rounded = (excess + 15'sd4) >>> 3;
  assign clamped = (rounded < 0)     ? 8'd0 :
                   (rounded > 15'sd255) ? 8'd255 : rounded[7:0];

  // Edge history, this clock's edge included
  logic              fresh;
  logic [4:0][10:0]  stamps_next;
  logic [10:0]       elapsed;
  logic [10:0]       span4;
  logic [2:0]        seen_next;
  logic [10:0]       first_next;
  logic [10:0]       first_span_next;

  assign fresh       = edge_in & ~edge_prev;
  assign stamps_next = fresh ? {stamps[3:0], now} : stamps;
  assign elapsed     = now - stamps_next[0];
  assign span4       = stamps_next[0] - stamps_next[4];

  always_comb begin
    seen_next       = seen;
    first_next      = first;
    first_span_next = first_span;
    if (fresh && seen < 3'd5) begin
      if (seen == 3'd0) first_next = now;
      if (seen == 3'd4) first_span_next = now - first;
      seen_next = seen + 3'd1;
    end
  end

  // Open frame ends
  logic [10:0] lead;
  logic [2:0]  intervals;
  logic [10:0] lead_span;
  logic [10:0] end_span;

  assign lead = first_next - frame_start;

  always_comb
    if (seen_next >= 3'd5) begin
      intervals = 3'd4;
      lead_span = first_span_next;
      end_span  = span4;
    end else begin
      intervals = (seen_next > 3'd1) ? seen_next - 3'd1 : 3'd1;
      lead_span = stamps_next[0] - first_next;
      end_span  = lead_span;
    end

  // 8 x intervals x a 12-bit value: the divider's doubled numerator in eighths
  function automatic logic [16:0] scaled(input logic [11:0] value, input logic [2:0] times);
    logic [13:0] product;
    case (times)
      3'd1:    product = {2'b00, value};
      3'd2:    product = {1'b0, value, 1'b0};
      3'd3:    product = {2'b00, value} + {1'b0, value, 1'b0};
      default: product = {value, 2'b00};
    endcase
    return {product, 3'b000};
  endfunction

  logic [16:0] elapsed_four;
  logic [16:0] elapsed_open;
  logic [16:0] lead_open;

  assign elapsed_four = scaled({elapsed, 1'b1}, 3'd4);
  assign elapsed_open = scaled({elapsed, 1'b1}, intervals);
  assign lead_open    = scaled({lead, 1'b0} - 12'd1, intervals);

  // Divider result: quotient is in sixteenths, rounded half up to eighths
  logic [6:0] fraction;

  assign fraction = quotient[7] ? 7'd64 : {1'b0, quotient[6:1]} + {6'd0, quotient[0]};

  // Counts at the decision
  logic signed [15:0] reference_count;
  logic signed [15:0] open_count;
  logic signed [15:0] difference;
  logic               keep;
  logic               stop;

  assign reference_count = $signed({3'b000, n_ref, 3'b000}) + $signed({9'd0, ref_end})
                         - $signed({9'd0, ref_start});
  assign open_count = (n_open >= 10'd2)
                    ? $signed({3'b000, n_open - 10'd1, 3'b000}) + $signed({9'd0, open_start})
                      + $signed({9'd0, fraction})
                    : $signed({3'b000, n_open, 3'b000});
  // an open-first trial decides on the open count held since its open frame
  logic signed [15:0] open_used;
  logic               deciding;
  logic               holding;
  logic [9:0]         next_keep;

  assign open_used  = ref_pending ? open_hold : open_count;
  assign difference = reference_count - open_used;
  assign deciding   = ref_pending ? (since_end == RefDecision)
                                  : (since_end == Decision) && !open_first;
  assign holding    = !ref_pending && (since_end == Decision) && open_first;
  assign next_keep  = trial | (10'd1 << (bit_index - 4'd1));
  assign keep       = (difference <= Target);
  assign stop       = (difference >= StopLow) && (difference <= StopHigh);

  logic        off_target;
  logic        finish;
  logic [12:0] zero_found;
  logic        failed;

  assign finish     = deciding &&
                      ((state == Wrap) || stop || (keep && bit_index == 4'd0));
  assign off_target = (difference < FailLow) || (difference > FailHigh);
  assign zero_found = (open_used > 16'sd8191) ? 13'h1fff : open_used[12:0];
  assign failed     = (state == Wrap) ? (~have_base | base_off) : off_target;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= Run;
      timer          <= 10'd0;
      last           <= 10'd0;
      n_word         <= ResetN;
      zero_word      <= 13'd0;
      started        <= 1'b0;
      edge_prev      <= 1'b0;
      over           <= 1'b0;
      code           <= 8'd0;
      frame          <= 1'b0;
      busy           <= 1'b1;
      cal_fail       <= 1'b0;
      osc_en         <= 1'b0;
      preset         <= 1'b1;
      sel_s          <= 1'b0;
      sel_r          <= 1'b0;
      trial          <= 10'd0;
      bit_index      <= 4'd0;
      have_base      <= 1'b0;
      base_off       <= 1'b0;
      since_end      <= 5'd0;
      open_first     <= 1'b0;
      ref_pending    <= 1'b0;
      open_hold      <= 16'sd0;
      now            <= 11'd0;
      stamps         <= '0;
      seen           <= 3'd0;
      first          <= 11'd0;
      first_span     <= 11'd0;
      frame_start    <= 11'd0;
      n_ref          <= 10'd0;
      n_open         <= 10'd0;
      ref_start      <= 7'd0;
      ref_end        <= 7'd0;
      open_start     <= 7'd0;
      held_numerator <= 17'd0;
      held_span      <= 11'd0;
      remainder      <= 17'd0;
      divisor        <= 18'd0;
      quotient       <= 8'd0;
      steps          <= 4'd0;
    end else begin
      edge_prev <= edge_in;
      stamps    <= stamps_next;
      now       <= now + 11'd1;
      frame     <= 1'b0;

      // Divider step, unless a load below overrides it
      if (steps != 4'd0) begin
        if ({1'b0, remainder} >= divisor) begin
          remainder <= remainder - divisor[16:0];
          quotient  <= {quotient[6:0], 1'b1};
        end else begin
          quotient  <= {quotient[6:0], 1'b0};
        end
        divisor <= divisor >> 1;
        steps   <= steps - 4'd1;
      end

      if (trim_load) begin
        busy     <= 1'b0;
        cal_fail <= 1'b0;
      end

      if (trim_load && state != Run) begin
        state     <= Run;
        timer     <= 10'd0;
        started   <= 1'b0;
        since_end <= 5'd0;
        ref_pending <= 1'b0;
        osc_en    <= 1'b1;
        preset    <= 1'b0;
        sel_s     <= 1'b1;
        sel_r     <= 1'b0;

      end else if (start) begin
        state     <= RefGuard;
        timer     <= FirstGuard;
        trial     <= FirstTrial;
        bit_index <= 4'd8;
        have_base <= 1'b0;
        busy      <= 1'b1;
        cal_fail  <= 1'b0;
        since_end <= 5'd0;
        open_first  <= 1'b0;
        ref_pending <= 1'b0;
        osc_en    <= 1'b1;
        preset    <= 1'b0;
        sel_s     <= 1'b0;
        sel_r     <= 1'b1;

      end else if (state == Run) begin
        osc_en <= 1'b1;
        preset <= 1'b0;
        sel_s  <= 1'b1;
        sel_r  <= 1'b0;
        if (boundary) begin
          timer     <= n_next - 10'd1;
          n_word    <= n_next;
          zero_word <= zero_next;
          last      <= count;
          over      <= 1'b0;
          started   <= 1'b1;
          if (started) begin
            code  <= (over | hit) ? 8'd255 : clamped;
            frame <= 1'b1;
          end
        end else begin
          timer <= timer - 10'd1;
          over  <= over | hit;
        end

      end else begin
        if (state == Open || state == Zero) begin
          seen       <= seen_next;
          first      <= first_next;
          first_span <= first_span_next;
        end

        if (!boundary) begin
          timer <= timer - 10'd1;
        end else begin
          case (state)
            RefGuard: begin
              remainder <= elapsed_four;
              divisor   <= {span4, 7'd0};
              quotient  <= 8'd0;
              steps     <= 4'd8;
              last      <= count;
              timer     <= trial - 10'd1;
              state     <= Reference;
            end
            Reference: begin
              ref_start <= fraction;
              remainder <= elapsed_four;
              divisor   <= {span4, 7'd0};
              quotient  <= 8'd0;
              steps     <= 4'd8;
              n_ref     <= count - last;
              last      <= count;
              if (open_first) begin
                // the next trial's reference frame starts now, before the decision
                timer       <= next_keep - 10'd1;
                since_end   <= 5'd1;
                ref_pending <= 1'b1;
              end else begin
                timer     <= GuardOpen;
                state     <= OpenGuard;
                sel_r     <= 1'b0;
                preset    <= 1'b1;
              end
            end
            OpenGuard: begin
              last        <= count;
              frame_start <= now;
              seen        <= 3'd0;
              timer       <= trial - 10'd1;
              state       <= Open;
            end
            Open, Zero: begin
              if (state == Open && !open_first) ref_end <= fraction;
              remainder      <= lead_open;
              divisor        <= {lead_span, 7'd0};
              quotient       <= 8'd0;
              steps          <= 4'd8;
              held_numerator <= elapsed_open;
              held_span      <= end_span;
              n_open         <= count - last;
              since_end      <= 5'd1;
              if (state == Zero) begin
                state <= Wrap;
              end else if (open_first) begin
                state <= RefGuard;
                timer <= GuardRef;
                sel_r <= 1'b1;
              end else if (bit_index != 4'd0) begin
                // the next trial's open frame starts now, before the decision
                timer       <= next_keep - 10'd1;
                last        <= count;
                frame_start <= now;
                seen        <= 3'd0;
              end else begin
                // the zero frame at the N without bit 0 starts now, in case that bit is dropped
                state       <= Zero;
                timer       <= trial - 10'd2;
                last        <= count;
                frame_start <= now;
                seen        <= 3'd0;
              end
            end
            default: ;
          endcase
        end

        if (state == OpenGuard && timer == PresetEnd) preset <= 1'b0;

        // Decision, last so that finishing overrides the state's own update
        if (since_end != 5'd0) begin
          if (since_end == DivideClock && ref_pending) begin
            ref_end <= fraction;
          end else if (since_end == DivideClock) begin
            open_start <= fraction;
            remainder  <= held_numerator;
            divisor    <= {held_span, 7'd0};
            quotient   <= 8'd0;
            steps      <= 4'd8;
          end
          if (holding) open_hold <= open_count;
          since_end <= (deciding || holding) ? 5'd0 : since_end + 5'd1;
          if (deciding) ref_pending <= 1'b0;

          if (finish) begin
            n_word    <= trial;
            zero_word <= zero_found;
            cal_fail  <= failed;
            busy      <= 1'b0;
            state     <= Run;
            timer     <= 10'd0;
            started   <= 1'b0;
            osc_en    <= 1'b1;
            preset    <= 1'b0;
            sel_s     <= 1'b1;
            sel_r     <= 1'b0;
          end else if (deciding && state != Wrap) begin
            if (bit_index != 4'd0) open_first <= ~open_first;
            if (keep) begin
              have_base <= 1'b1;
              base_off  <= off_target;
              bit_index <= bit_index - 4'd1;
              trial     <= trial | (10'd1 << (bit_index - 4'd1));
            end else if (bit_index == 4'd0) begin
              trial[0] <= 1'b0;
            end else begin
              // the frame already running was started with this bit kept
              bit_index <= bit_index - 4'd1;
              trial     <= (trial & ~(10'd1 << bit_index)) | (10'd1 << (bit_index - 4'd1));
              timer     <= timer - 10'd1 - (10'd1 << bit_index);
            end
          end
        end
      end
    end

  assign cal_busy = busy & ~trim_load;
  assign cal_n    = n_word;
  assign cal_zero = zero_word;

endmodule
