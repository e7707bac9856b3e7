// Converter logic. A 10-bit ripple counter, clocked by the edge detector and
// cleared only by rst_n, counts oscillator edges. Every N clocks the frame
// timer takes the count since the previous boundary (modulo 1024), subtracts
// the zero code Z and clamps the result to an 8-bit code. N and Z are fixed
// here (trim_n and trim_zero while trim_load is high, else 700 and 0).
//
// Frame timing. Clocks are the rising edges of clk. An edge of in that the
// first edge-detector flop samples first at clock j raises edge_in just after
// clock j, so the count includes it from clock j + 1 on. The boundary b of a
// frame is the clock at which frame rises and code changes, and the code
// covers exactly the edges first sampled at clocks b - N to b - 1, with the N
// taken at boundary b - N. The first clock after rst_n rises is a boundary
// that only takes the reference count, so the first strobe comes N clocks
// later.
//
// edge_in high on two consecutive clocks means two edges one sample apart, of
// which the counter sees one, so that frame reads 255. The pair belongs to the
// frame that holds its second edge.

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

  localparam logic [9:0]  DefaultN    = 10'd700;
  localparam logic [12:0] DefaultZero = 13'd0;

  // cal_req is unused until the calibration search is added
  /* verilator lint_off UNUSEDSIGNAL */
  logic request_unused;
  assign request_unused = cal_req;
  /* verilator lint_on UNUSEDSIGNAL */

  // Ripple counter
  logic [9:0] count;

  qt_tff stage0 (.clock(edge_in), .rst_n(rst_n), .q(count[0]));

  for (genvar i = 1; i < 10; i++) begin : ripple
    qt_tff stage (.clock(~count[i-1]), .rst_n(rst_n), .q(count[i]));
  end

  // Frame arithmetic
  logic [9:0]  timer;
  logic [9:0]  last;
  logic [9:0]  n_word;
  logic [12:0] zero_word;
  logic        started;
  logic        edge_prev;
  logic        over;

  logic              boundary;
  logic              hit;
  logic [9:0]        n_next;
  logic [12:0]       zero_next;
  logic [9:0]        frame_count;
  logic signed [14:0] excess;
  logic signed [14:0] rounded;
  logic [7:0]        clamped;

  assign boundary    = (timer == 10'd0);
  assign hit         = edge_in & edge_prev;
  assign n_next      = trim_load ? trim_n : DefaultN;
  assign zero_next   = trim_load ? trim_zero : DefaultZero;
  assign frame_count = count - last;

  // Z has three fraction bits, so work in eighths and round half up
  assign excess  = $signed({2'b00, frame_count, 3'b000}) - $signed({2'b00, zero_word});
  assign rounded = (excess + 15'sd4) >>> 3;
  assign clamped = (rounded < 0)     ? 8'd0 :
                   (rounded > 15'sd255) ? 8'd255 : rounded[7:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer     <= 10'd0;
      last      <= 10'd0;
      n_word    <= DefaultN;
      zero_word <= DefaultZero;
      started   <= 1'b0;
      edge_prev <= 1'b0;
      over      <= 1'b0;
      code      <= 8'd0;
      frame     <= 1'b0;
    end else begin
      edge_prev <= edge_in;
      frame     <= 1'b0;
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
    end

  // Analog controls
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      osc_en <= 1'b0;
      preset <= 1'b1;
      sel_s  <= 1'b0;
      sel_r  <= 1'b0;
    end else begin
      osc_en <= 1'b1;
      preset <= 1'b0;
      sel_s  <= 1'b1;
      sel_r  <= 1'b0;
    end

  assign cal_busy = 1'b0;
  assign cal_fail = 1'b0;
  assign cal_n    = n_word;
  assign cal_zero = zero_word;

endmodule
