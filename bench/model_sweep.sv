// ------------------------------------------------------------------------------
// model_sweep.sv -- model two-tone gain and IM3 for all 49 pairs
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_sweep;

  parameter  real VOCM     = 0.69;     // V, +vocm= overrides
  localparam real TONE_OUT = 50e-3;    // V, peak differential per tone at the output
  localparam real DT_NS    = 0.25;     // sample and input step
  localparam int  GRID     = 4000;     // samples per period of 1 MHz
  localparam int  SETTLED  = 2 * GRID;
  localparam int  POINTS   = 100 * GRID;

  localparam real PI = 3.14159265358979;

  real        inp, inn, vocm, outp, outn;
  logic [2:0] a, b;
  logic       pd;

  bobpga dut (
    .outp(outp), .outn(outn), .inp(inp), .inn(inn), .vocm(vocm),
    .a0(a[0]), .a1(a[1]), .a2(a[2]), .b0(b[0]), .b1(b[1]), .b2(b[2]), .pd(pd));

  // ----------------------------------------------------------------------------
  // Sine table on the 1 MHz grid
  // ----------------------------------------------------------------------------
  // Every tone and product is a whole multiple of 1 MHz, so sin(2 pi f t) at
  // sample n is wave[(f / 1 MHz * n) mod GRID], exact and cheap.
  real wave [GRID];
  int  harmonic [4] = '{7, 9, 11, 13};   // MHz

  function real sine(int mhz, int n);
    return wave[(mhz * n) % GRID];
  endfunction

  function real cosine(int mhz, int n);
    return wave[(mhz * n + GRID / 4) % GRID];
  endfunction

  function real db(real x);
    return 20 * $log10(x);
  endfunction

  // ----------------------------------------------------------------------------
  // Sweep
  // ----------------------------------------------------------------------------
  string file, worst_gain_pair, worst_im3_pair;
  int    fd, errors;
  real   tone_in, vod, tone, nominal_db, gain9_db, gain11_db, im3_7_dbc, im3_13_dbc;
  real   worst_gain_db, worst_gain_nominal_db, worst_im3_dbc;
  real   in_phase [4], quadrature [4], level [4];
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
    worst_gain_db         = 0.0;
    worst_gain_nominal_db = 0.0;
    worst_im3_dbc         = -1e30;
    foreach (wave[m])
      wave[m] = $sin(2 * PI * m / GRID);

    $display("# model two-tone sweep, 9 and 11 MHz, %.0f mV peak per tone at the output", TONE_OUT * 1e3);
    $display("# parameters %s, vocm %.3f V, %0d us record after %0d us of settling",
             file, vocm, POINTS / GRID, SETTLED / GRID);
    $display("# dBc against the mean of the two tones");
    $display("#  a  b  %10s  %9s %9s  %9s %9s  %9s %9s", "20log(a/b)", "9 MHz", "11 MHz",
             "error 9", "error 11", "7 MHz", "13 MHz");
    $display("#        %10s  %9s %9s  %9s %9s  %9s %9s", "(dB)", "(dB)", "(dB)", "(dB)", "(dB)",
             "(dBc)", "(dBc)");

    // Inputs change half a sample after the model updates, which keeps them
    // clear of the model's own time grid.
    #(DT_NS / 2);

    for (int code_a = 1; code_a <= 7; code_a++)
      for (int code_b = 1; code_b <= 7; code_b++) begin
        a       = 3'(code_a);
        b       = 3'(code_b);
        tone_in = TONE_OUT * code_b / code_a;
        unknown = 0;
        foreach (level[k]) begin
          in_phase[k]   = 0.0;
          quadrature[k] = 0.0;
        end

        // two tones, Fourier coefficients by direct correlation
        for (int n = 0; n < SETTLED + POINTS; n++) begin
          inp = vocm + tone_in / 2 * (sine(9, n) + sine(11, n));
          inn = vocm - tone_in / 2 * (sine(9, n) + sine(11, n));
          #(DT_NS);
          if (n >= SETTLED) begin
            vod      = outp - outn;
            unknown |= vod != vod;
            foreach (level[k]) begin
              in_phase[k]   += vod * sine(harmonic[k], n);
              quadrature[k] += vod * cosine(harmonic[k], n);
            end
          end
        end
        foreach (level[k])
          level[k] = 2.0 / POINTS * $sqrt(in_phase[k] ** 2 + quadrature[k] ** 2);

        nominal_db = db(1.0 * code_a / code_b);
        gain9_db   = db(level[1] / tone_in);
        gain11_db  = db(level[2] / tone_in);
        tone       = (level[1] + level[2]) / 2;
        im3_7_dbc  = db(level[0] / tone);
        im3_13_dbc = db(level[3] / tone);

        if (unknown || gain9_db != gain9_db || gain11_db != gain11_db) begin
          $display("ERROR: a %0d b %0d, model output is NaN", code_a, code_b);
          errors++;
          continue;
        end
        $display("   %0d  %0d  %10.3f  %9.3f %9.3f  %9.3f %9.3f  %9.2f %9.2f", code_a, code_b,
                 nominal_db, gain9_db, gain11_db, gain9_db - nominal_db, gain11_db - nominal_db,
                 im3_7_dbc, im3_13_dbc);

        // worst of the pairs
        if ((gain9_db - nominal_db) ** 2 > (worst_gain_db - worst_gain_nominal_db) ** 2) begin
          worst_gain_db         = gain9_db;
          worst_gain_nominal_db = nominal_db;
          worst_gain_pair       = $sformatf("%0d/%0d at 9 MHz", code_a, code_b);
        end
        if ((gain11_db - nominal_db) ** 2 > (worst_gain_db - worst_gain_nominal_db) ** 2) begin
          worst_gain_db         = gain11_db;
          worst_gain_nominal_db = nominal_db;
          worst_gain_pair       = $sformatf("%0d/%0d at 11 MHz", code_a, code_b);
        end
        if (im3_7_dbc > worst_im3_dbc || im3_13_dbc > worst_im3_dbc) begin
          worst_im3_dbc  = im3_7_dbc > im3_13_dbc ? im3_7_dbc : im3_13_dbc;
          worst_im3_pair = $sformatf("%0d/%0d", code_a, code_b);
        end
      end

    if (errors != 0)
      $fatal(1, "ERROR: %0d of 49 code pairs without a result", errors);
    $display("worst gain error at 9/11 MHz %.3f dB (%s), worst IM3 %.2f dBc (%s)",
             worst_gain_db - worst_gain_nominal_db, worst_gain_pair, worst_im3_dbc, worst_im3_pair);
    $finish(0);
  end

endmodule
