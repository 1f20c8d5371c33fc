// ------------------------------------------------------------------------------
// bobpga_tb.sv -- self-checking testbench of the real-number model
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module bobpga_tb;

  localparam real STEP  = 0.25e-9;
  localparam real CLOAD = 1e-12;
  localparam real VOCM  = 0.72;
  localparam real VID   = 10e-3;

  // ----------------------------------------------------------------------------
  // Known parameters
  // ----------------------------------------------------------------------------
  // The values of known.params, typed in again so that the model's reading of
  // the file is checked as well.
  real gm1 [8] = '{0.0, 121.4e-6, 238.9e-6, 362.3e-6, 474.6e-6, 597.1e-6, 713.8e-6, 836.5e-6};
  real gm2 [8] = '{0.0, 117.6e-6, 241.8e-6, 355.2e-6, 481.3e-6, 589.7e-6, 722.4e-6, 828.9e-6};
  real go1 [8] = '{0.15e-6, 1.3e-6, 2.5e-6, 3.7e-6, 4.9e-6, 6.1e-6, 7.2e-6, 8.6e-6};
  real go2 [8] = '{0.25e-6, 3.4e-6, 7.1e-6, 10.9e-6, 14.2e-6, 17.8e-6, 21.3e-6, 25.1e-6};
  real c1  [8] = '{55e-15, 84e-15, 113e-15, 141e-15, 172e-15, 199e-15, 231e-15, 262e-15};
  real c2  [8] = '{60e-15, 73e-15, 88e-15, 101e-15, 117e-15, 130e-15, 145e-15, 159e-15};

  localparam real VOUT_HIGH = 1.05;
  localparam real VOUT_LOW  = 0.25;
  localparam real VOUT_PD   = 0.01;

  function automatic real conductance(int a, int b);
    return gm2[b] + go1[a] + go2[b];
  endfunction

  function automatic real gain(int a, int b);
    return gm1[a] / conductance(a, b);
  endfunction

  function automatic real tau_ns(int a, int b);
    return (c1[a] + c2[b] + CLOAD / 2) / conductance(a, b) * 1e9;
  endfunction

  // ----------------------------------------------------------------------------
  // Models under test
  // ----------------------------------------------------------------------------
  real        inp, inn, vocm;
  logic [6:0] pin;    // a0 a1 a2 b0 b1 b2 pd
  real        outp, outn;
  real        outp_missing, outn_missing;
  real        outp_incomplete, outn_incomplete;
  real        outp_regenerative, outn_regenerative;

  string pin_name [7] = '{"a0", "a1", "a2", "b0", "b1", "b2", "pd"};

  bobpga #(.CLOAD(CLOAD), .STEP(STEP)) dut (
    .outp(outp), .outn(outn), .inp(inp), .inn(inn), .vocm(vocm),
    .a0(pin[0]), .a1(pin[1]), .a2(pin[2]), .b0(pin[3]), .b1(pin[4]), .b2(pin[5]), .pd(pin[6]));

  bobpga #(.PARAMS("build/model/missing.params")) dut_missing (
    .outp(outp_missing), .outn(outn_missing), .inp(inp), .inn(inn), .vocm(vocm),
    .a0(pin[0]), .a1(pin[1]), .a2(pin[2]), .b0(pin[3]), .b1(pin[4]), .b2(pin[5]), .pd(pin[6]));

  bobpga #(.PARAMS("build/model/incomplete.params")) dut_incomplete (
    .outp(outp_incomplete), .outn(outn_incomplete), .inp(inp), .inn(inn), .vocm(vocm),
    .a0(pin[0]), .a1(pin[1]), .a2(pin[2]), .b0(pin[3]), .b1(pin[4]), .b2(pin[5]), .pd(pin[6]));

  // known.params with a negative output conductance at b = 0, as the cross-coupled
  // pairs of the idle arrays give
  bobpga #(.PARAMS("build/model/regenerative.params")) dut_regenerative (
    .outp(outp_regenerative), .outn(outn_regenerative), .inp(inp), .inn(inn), .vocm(vocm),
    .a0(pin[0]), .a1(pin[1]), .a2(pin[2]), .b0(pin[3]), .b1(pin[4]), .b2(pin[5]), .pd(pin[6]));

  // ----------------------------------------------------------------------------
  // Stimulus and judging
  // ----------------------------------------------------------------------------
  int passed = 0;
  int failed = 0;

  function automatic bit is_nan(real x);
    return x != x;
  endfunction

  function automatic real db(real x);
    return 20 * $log10(x);
  endfunction

  task automatic judge(string name, bit ok, string numbers);
    $display("%s  %-26s %s", ok ? "PASS" : "FAIL", name, numbers);
    if (ok)
      passed++;
    else
      failed++;
  endtask

  task automatic drive(int a, int b, bit power_down, real vid);
    pin  = {power_down, 3'(b), 3'(a)};
    inp  = vocm + vid / 2;
    inn  = vocm - vid / 2;
  endtask

  // The model steps on a fixed grid from time zero. A step applied 1 ps after a
  // grid point is taken up by the next update, so crossing times are exact to 1 ps.
  task automatic align();
    real grid_ns = STEP * 1e9;
    #((($rtoi($realtime / grid_ns) + 1) * grid_ns + 0.001) - $realtime);
  endtask

  // time from now until outp - vocm passes level, interpolated between updates
  task automatic crossing(real level, real timeout_ns, output real t_ns);
    real t_start, t_last, v_last, v;
    bit  rising, crossed;

    t_start = $realtime;
    t_last  = t_start;
    v_last  = outp - vocm;
    rising  = level > v_last;
    crossed = 0;
    t_ns    = 1e30;
    fork
      while (!crossed) begin
        @(outp);
        v = outp - vocm;
        if (rising ? v >= level : v <= level) begin
          t_ns    = t_last + (level - v_last) / (v - v_last) * ($realtime - t_last) - t_start;
          crossed = 1;
        end else begin
          t_last = $realtime;
          v_last = v;
        end
      end
      #(timeout_ns);
    join_any
    disable fork;
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------
  int  pairs [4][2] = '{'{7, 1}, '{1, 7}, '{3, 5}, '{5, 3}};
  real model_db, expected_db, vod, tau, t_ns, level, limit, t_expected;
  int  fd;
  string file_missing, file_incomplete;

  initial begin
    vocm = VOCM;
    drive(7, 1, 0, 0.0);
    #1000;

    // gain at known codes
    foreach (pairs[k]) begin
      drive(pairs[k][0], pairs[k][1], 0, VID);
      #2000;
      model_db    = db((outp - outn) / VID);
      expected_db = db(gain(pairs[k][0], pairs[k][1]));
      judge($sformatf("gain %0d/%0d", pairs[k][0], pairs[k][1]),
            !is_nan(model_db) && (model_db - expected_db) <= 0.01 && (expected_db - model_db) <= 0.01,
            $sformatf("model %.4f dB, equations %.4f dB", model_db, expected_db));
    end

    // common mode
    vocm = 0.61;
    drive(7, 1, 0, VID);
    #200;
    judge("common mode at vocm",
          (outp + outn) / 2 - vocm < 1e-9 && vocm - (outp + outn) / 2 < 1e-9,
          $sformatf("vocm %.4f V, output common mode %.9f V", vocm, (outp + outn) / 2));
    vocm = VOCM;

    // output pole after an input step at 7/1
    drive(7, 1, 0, 0.0);
    #1000;
    tau   = tau_ns(7, 1);
    level = (1 - $exp(-1.0)) * gain(7, 1) * VID / 2;
    align();
    drive(7, 1, 0, VID);
    crossing(level, 20 * tau, t_ns);
    judge("pole 7/1, time to 63 %", t_ns / tau > 0.95 && t_ns / tau < 1.05,
          $sformatf("model %.4f ns, tau %.4f ns", t_ns, tau));

    // a = 0
    drive(0, 3, 0, VID);
    #2000;
    judge("a = 0 at vocm",
          !is_nan(outp) && outp - vocm < 1e-6 && vocm - outp < 1e-6 &&
          !is_nan(outn) && outn - vocm < 1e-6 && vocm - outn < 1e-6,
          $sformatf("outp %.6f V, outn %.6f V, vocm %.6f V", outp, outn, vocm));

    // b = 0, clipped with the sign of the input
    limit = VOUT_HIGH - VOCM < VOCM - VOUT_LOW ? VOUT_HIGH - VOCM : VOCM - VOUT_LOW;
    drive(7, 0, 0, VID);
    #2000;
    judge("b = 0, positive input",
          outp - (VOCM + limit) < 1e-6 && (VOCM + limit) - outp < 1e-6 &&
          outn - (VOCM - limit) < 1e-6 && (VOCM - limit) - outn < 1e-6,
          $sformatf("outp %.6f V, outn %.6f V, expected %.6f V, %.6f V",
                    outp, outn, VOCM + limit, VOCM - limit));

    // a state held at the limit reverses sooner than a wound-up one
    t_expected = tau_ns(7, 0) * $ln((2 * limit + gain(7, 0) * VID) / (gain(7, 0) * VID));
    align();
    drive(7, 0, 0, -VID);
    crossing(0.0, 20 * tau_ns(7, 0), t_ns);
    judge("b = 0, no wind-up", t_ns / t_expected > 0.95 && t_ns / t_expected < 1.05,
          $sformatf("zero crossing after %.3f ns, from the limit %.3f ns", t_ns, t_expected));
    #2000;
    judge("b = 0, negative input",
          outp - (VOCM - limit) < 1e-6 && (VOCM - limit) - outp < 1e-6 &&
          outn - (VOCM + limit) < 1e-6 && (VOCM + limit) - outn < 1e-6,
          $sformatf("outp %.6f V, outn %.6f V, expected %.6f V, %.6f V",
                    outp, outn, VOCM - limit, VOCM + limit));

    // b = 0 with a negative conductance: a small input from balance picks the
    // limit, and an input past the latch's hysteresis (about 9 mV here) flips it
    drive(7, 1, 0, 0.0);
    #1000;
    drive(7, 0, 0, VID / 100);
    #2000;
    judge("b = 0, regenerative, positive input",
          outp_regenerative - (VOCM + limit) < 1e-6 && (VOCM + limit) - outp_regenerative < 1e-6 &&
          outn_regenerative - (VOCM - limit) < 1e-6 && (VOCM - limit) - outn_regenerative < 1e-6,
          $sformatf("outp %.6f V, outn %.6f V, expected %.6f V, %.6f V",
                    outp_regenerative, outn_regenerative, VOCM + limit, VOCM - limit));
    drive(7, 0, 0, -VID);
    #2000;
    judge("b = 0, regenerative, flipped",
          outp_regenerative - (VOCM - limit) < 1e-6 && (VOCM - limit) - outp_regenerative < 1e-6 &&
          outn_regenerative - (VOCM + limit) < 1e-6 && (VOCM + limit) - outn_regenerative < 1e-6,
          $sformatf("outp %.6f V, outn %.6f V, expected %.6f V, %.6f V",
                    outp_regenerative, outn_regenerative, VOCM - limit, VOCM + limit));

    // shutdown
    drive(7, 0, 1, VID);
    #100;
    judge("pd = 1 at vout_pd", outp == VOUT_PD && outn == VOUT_PD,
          $sformatf("outp %.6f V, outn %.6f V, vout_pd %.6f V", outp, outn, VOUT_PD));
    drive(7, 0, 0, VID);
    #1;
    vod = outp - outn;
    judge("pd release from vod = 0", !is_nan(vod) && vod < 0.05 && vod > -0.05,
          $sformatf("vod %.6f V 1 ns after release, limit %.6f V", vod, 2 * limit));

    // unknown and floating pins
    for (int k = 0; k < 14; k++) begin
      drive(7, 1, 0, VID);
      #100;
      pin[k % 7] = k < 7 ? 1'bx : 1'bz;
      #2;
      judge($sformatf("%s on %s", k < 7 ? "x" : "z", pin_name[k % 7]), is_nan(outp) && is_nan(outn),
            $sformatf("outp %g, outn %g", outp, outn));
    end
    drive(7, 1, 0, VID);
    #100;
    judge("known pins again", !is_nan(outp) && !is_nan(outn),
          $sformatf("outp %.6f V, outn %.6f V", outp, outn));

    // parameter file missing or incomplete
    file_missing    = dut_missing.PARAMS;
    file_incomplete = dut_incomplete.PARAMS;
    fd = $fopen(file_missing, "r");
    if (fd != 0)
      $fclose(fd);
    judge("missing parameter file", fd == 0 && is_nan(outp_missing) && is_nan(outn_missing),
          $sformatf("%s %0s, outp %g, outn %g", file_missing, fd == 0 ? "absent" : "exists",
                    outp_missing, outn_missing));
    fd = $fopen(file_incomplete, "r");
    if (fd != 0)
      $fclose(fd);
    judge("incomplete parameter file", fd != 0 && is_nan(outp_incomplete) && is_nan(outn_incomplete),
          $sformatf("%s %0s, outp %g, outn %g", file_incomplete, fd != 0 ? "present" : "absent",
                    outp_incomplete, outn_incomplete));

    $display("model tests: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "model tests failed");
    $finish(0);
  end

endmodule
