// qt_logic with one input and one output vector for d_cosim

module qt_logic_cosim (
  input  logic [27:0] in,
  output logic [37:0] out
);

  logic        clk;
  logic        rst_n;
  logic        edge_in;
  logic        cal_req;
  logic        trim_load;
  logic [9:0]  trim_n;
  logic [12:0] trim_zero;
  logic [7:0]  code;
  logic        frame;
  logic        cal_busy;
  logic        cal_fail;
  logic        sel_s;
  logic        sel_r;
  logic        preset;
  logic        osc_en;
  logic [9:0]  cal_n;
  logic [12:0] cal_zero;

  // d_cosim puts the first node of a vector on its top bit
  assign {clk, rst_n, edge_in, cal_req, trim_load, trim_n, trim_zero} = in;
  assign out = {code, frame, cal_busy, cal_fail, sel_s, sel_r, preset, osc_en, cal_n, cal_zero};

  qt_logic logic_core (
    .clk       (clk),
    .rst_n     (rst_n),
    .edge_in   (edge_in),
    .cal_req   (cal_req),
    .trim_load (trim_load),
    .trim_n    (trim_n),
    .trim_zero (trim_zero),
    .code      (code),
    .frame     (frame),
    .cal_busy  (cal_busy),
    .cal_fail  (cal_fail),
    .sel_s     (sel_s),
    .sel_r     (sel_r),
    .preset    (preset),
    .osc_en    (osc_en),
    .cal_n     (cal_n),
    .cal_zero  (cal_zero)
  );

endmodule
