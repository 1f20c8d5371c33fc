// ------------------------------------------------------------------------------
// model_gain.sv -- model gain at 100 kHz for all 49 code pairs
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_gain;

  parameter  real VOCM   = 0.69;     // V, +vocm= overrides
  localparam real FREQ   = 100e3;    // Hz
  localparam real VID    = 10e-3;    // V, peak differential
  localparam real SETTLE = 2e-6;     // s, after each code change
  localparam int  POINTS = 4000;     // samples per period

  localparam real PI      = 3.14159265358979;
  localparam real DT_NS   = 1e9 / FREQ / POINTS;
  localparam int  SETTLED = $rtoi(SETTLE * FREQ * POINTS);

  real        inp, inn, vocm, outp, outn;
  logic [2:0] a, b;
  logic       pd;

  bobpga dut (
    .outp(outp), .outn(outn), .inp(inp), .inn(inn), .vocm(vocm),
    .a0(a[0]), .a1(a[1]), .a2(a[2]), .b0(b[0]), .b1(b[1]), .b2(b[2]), .pd(pd));

  string file;
  int    fd, errors;
  real   phase, vod, in_phase, quadrature, gain_db;
  bit    unknown;

  initial begin

    // parameter file
    if (!$value$plusargs("bobpga_params=%s", file))
      $fatal(1, "ERROR: no parameter file, give +bobpga_params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "ERROR: parameter file '%s' cannot be opened", file);
    $fclose(fd);

    vocm = VOCM;
    void'($value$plusargs("vocm=%g", vocm));
    inp    = vocm;
    inn    = vocm;
    pd     = 0;
    errors = 0;

    // Inputs change half a sample after the model updates, which keeps them
    // clear of the model's own time grid.
    #(DT_NS / 2);

    // one code pair at a time, one whole period after settling
    for (int code_a = 1; code_a <= 7; code_a++)
      for (int code_b = 1; code_b <= 7; code_b++) begin
        a          = 3'(code_a);
        b          = 3'(code_b);
        in_phase   = 0.0;
        quadrature = 0.0;
        unknown    = 0;

        for (int n = 0; n < SETTLED + POINTS; n++) begin
          phase = 2 * PI * n / POINTS;
          inp   = vocm + VID / 2 * $sin(phase);
          inn   = vocm - VID / 2 * $sin(phase);
          #(DT_NS);
          if (n >= SETTLED) begin
            vod         = outp - outn;
            unknown    |= vod != vod;
            in_phase   += vod * $sin(phase);
            quadrature += vod * $cos(phase);
          end
        end

        gain_db = 20 * $log10(2.0 / POINTS * $sqrt(in_phase ** 2 + quadrature ** 2) / VID);
        if (unknown || gain_db != gain_db) begin
          $display("ERROR: gain_db_a%0d_b%0d is not a number (model output NaN)", code_a, code_b);
          errors++;
        end else
          $display("gain_db_a%0d_b%0d = %.6g", code_a, code_b, gain_db);
      end

    if (errors != 0)
      $fatal(1, "ERROR: %0d of 49 code pairs without a gain", errors);
    $finish(0);
  end

endmodule
