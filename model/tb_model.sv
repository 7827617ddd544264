// tb_model: Icarus top around mash11_model

`timescale 1ns/1ps

module tb_model;
  // the model's parameters (see mash11_model.sv)
  parameter real BETA1  = 0.0;
  parameter real A1_EFF = 0.5;
  parameter real S2_P   = 1.0;
  parameter real S2_GB  = 1.0;
  parameter real S2_G1  = 0.5;
  parameter real S2_G2  = 0.5;
  parameter real VOS_IN = 0.0;
  parameter real VOS_C1 = 0.0;
  parameter real VOS_C2 = 0.0;
  parameter real VN_UV  = 0.0;
  parameter integer SEED = 1;
  // the stimulus and the record
  parameter real XIN     = 0.0;      // DC input, of full scale
  parameter real AMP     = 0.0;      // sine amplitude, of full scale
  parameter integer FCYC = 67;       // sine cycles in NREC samples
  parameter integer NREC = 68608;    // samples written
  parameter integer NSETTLE = 0;     // cycles after rst (and the pre-roll) before the record
  parameter integer START = 0;       // 0: from the cleared state; k > 0: seeded pre-roll, seed k
  parameter integer PREROLL = 64;    // pre-roll cycles when START > 0
  parameter integer SHORT = 0;       // 1: short_in high throughout
  parameter OUT = "model_record.txt";

  localparam real PI = 3.14159265358979323846;
  // 195.3125 ns a period: 97.656 ns high, then 97.656 or 97.657 ns low in turn, so that two
  // periods take 390.625 ns at the 1 ps resolution and the mean frequency is 5.12 MHz
  localparam real TH = 97.656;

  real vdd, vss, vinp, vinn, vrefp, vrefn, vcm, ibias;
  real x, xpre;
  logic clk, rst, short_in;
  wire d1, d2;
  wire signed [2:0] d;
  integer k, rel, first, written, fd, pseed;

  mash11_model #(.BETA1(BETA1), .A1_EFF(A1_EFF), .S2_P(S2_P), .S2_GB(S2_GB), .S2_G1(S2_G1),
                 .S2_G2(S2_G2), .VOS_IN(VOS_IN), .VOS_C1(VOS_C1), .VOS_C2(VOS_C2),
                 .VN_UV(VN_UV), .SEED(SEED))
    dut (.vdd(vdd), .vss(vss), .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn),
         .vcm(vcm), .ibias(ibias), .clk(clk), .rst(rst), .short_in(short_in),
         .d1(d1), .d2(d2), .d(d));

  task automatic drive(input real xv);
    vinp = vcm + xv * (vrefp - vrefn) / 2.0;
    vinn = vcm - xv * (vrefp - vrefn) / 2.0;
  endtask

  // the board as in the transistor benches; rst high until 2 ns after clk's 9th rising edge, as in
  // bench/mod_dc.sp. The first written sample is the clk falling edge of cycle `first`.
  initial begin
    vdd = 1.2; vss = 0.0; vrefp = 0.80; vrefn = 0.30; vcm = 0.55; ibias = 10.0e-6;
    short_in = (SHORT != 0);
    clk = 0; rst = 1; k = -1; written = 0; pseed = START; xpre = 0.0;
    rel = 8;                                        // rst falls in cycle 8
    first = rel + ((START > 0) ? PREROLL : 0) + NSETTLE;
    drive(XIN);
    fd = $fopen(OUT, "w");
    if (fd == 0) $fatal(1, "tb_model: cannot open %s", OUT);
    forever begin
      #(TH) clk = 1;
      #(((k % 2) == 0) ? 97.657 : 97.656) clk = 0;
    end
  end

  // cycle count and rst release
  always @(posedge clk) begin
    k = k + 1;
    if (k == rel) #2 rst = 0;
  end

  // the input, 1 ns after each rising edge: with START > 0 a seeded random DC input for PREROLL
  // cycles (a new value every 8, design review R11), then the sine, which starts at phase 0 with
  // the settling stretch so that it is coherent with the record
  always @(posedge clk) begin
    #1;
    if (START > 0 && k >= rel && k < rel + PREROLL) begin
      if ((k - rel) % 8 == 0) xpre = $dist_uniform(pseed, -500000, 500000) / 1.0e6;
      x = xpre;
    end else if (k >= first - NSETTLE) begin
      x = XIN + AMP * $sin(2.0 * PI * FCYC * ((k - (first - NSETTLE)) % NREC) / NREC);
    end else begin
      x = XIN;
    end
    drive(x);
  end

  // one line a sample, "d1 d2 D", on clk falling
  always @(negedge clk) begin
    if (k >= first) begin
      $fwrite(fd, "%0d %0d %0d\n", d1, d2, d);
      written = written + 1;
      if (written == NREC) begin
        $fclose(fd);
        $finish;
      end
    end
  end
endmodule
