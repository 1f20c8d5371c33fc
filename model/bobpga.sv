// ------------------------------------------------------------------------------
// bobpga.sv -- real-number model of the programmable-gain amplifier
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module bobpga #(
  parameter real   CLOAD  = 1e-12,    // load on each output (F)
  parameter real   STEP   = 0.25e-9,  // time step (s)
  parameter string PARAMS = ""        // parameter file, empty for +bobpga_params=
) (
  output real  outp,
  output real  outn,
  input  real  inp,
  input  real  inn,
  input  real  vocm,
  input  logic a0,
  input  logic a1,
  input  logic a2,
  input  logic b0,
  input  logic b1,
  input  logic b2,
  input  logic pd
);

  localparam real NAN = 0.0 / 0.0;

  // ----------------------------------------------------------------------------
  // Parameters per code
  // ----------------------------------------------------------------------------
  real gm1 [8], gm2 [8];   // transconductance of G1 at a, of G2 at b (S)
  real go1 [8], go2 [8];   // output conductance of each array (S)
  real c1  [8], c2  [8];   // output capacitance of each array (F)
  real vout_high, vout_low, vout_pd;
  bit  loaded = 0;

  function bit unset(real x);
    return x != x;
  endfunction

  function real smaller(real x, real y);
    return x < y ? x : y;
  endfunction

  function real clip(real x, real low, real high);
    return x < low ? low : x > high ? high : x;
  endfunction

  initial begin : read_params
    string name, line, key, problem, absent;
    int    fd, code, cut;
    real   value;

    foreach (gm1[i]) begin
      gm1[i] = NAN;  gm2[i] = NAN;
      go1[i] = NAN;  go2[i] = NAN;
      c1[i]  = NAN;  c2[i]  = NAN;
    end
    vout_high = NAN;
    vout_low  = NAN;
    vout_pd   = NAN;
    problem   = "";

    name = PARAMS;
    if (name == "")
      void'($value$plusargs("bobpga_params=%s", name));
    fd = name == "" ? 0 : $fopen(name, "r");
    if (name == "")
      problem = "not given (+bobpga_params=FILE)";
    else if (fd == 0)
      problem = {"'", name, "' cannot be opened"};

    // one entry a line, '#' to end of line is a comment
    while (fd != 0 && $fgets(line, fd) != 0) begin
      cut = line.len();
      for (int i = line.len() - 1; i >= 0; i--)
        if (line[i] == "#" || line[i] == "\n" || line[i] == "\r")
          cut = i;
      line = line.substr(0, cut - 1);
      if ($sscanf(line, "%s", key) != 1)
        key = "";

      // Icarus has no case on strings
      if (key == "gm1" || key == "gm2" || key == "go1" || key == "go2" || key == "c1" || key == "c2") begin
        if ($sscanf(line, "%s %d %g", key, code, value) != 3 || code < 0 || code > 7) begin
          if (problem == "") problem = {"'", name, "' has an unreadable line: ", line};
        end
        else if (key == "gm1") gm1[code] = value;
        else if (key == "gm2") gm2[code] = value;
        else if (key == "go1") go1[code] = value;
        else if (key == "go2") go2[code] = value;
        else if (key == "c1")  c1[code]  = value;
        else                   c2[code]  = value;
      end else if (key == "vout_high" || key == "vout_low" || key == "vout_pd") begin
        if ($sscanf(line, "%s %g", key, value) != 2) begin
          if (problem == "") problem = {"'", name, "' has an unreadable line: ", line};
        end
        else if (key == "vout_high") vout_high = value;
        else if (key == "vout_low")  vout_low  = value;
        else                         vout_pd   = value;
      end
    end
    if (fd != 0)
      $fclose(fd);

    // every key at every code
    absent = "";
    for (int i = 0; i < 8; i++) begin
      if (unset(gm1[i])) absent = {absent, $sformatf(" gm1 %0d", i)};
      if (unset(gm2[i])) absent = {absent, $sformatf(" gm2 %0d", i)};
      if (unset(go1[i])) absent = {absent, $sformatf(" go1 %0d", i)};
      if (unset(go2[i])) absent = {absent, $sformatf(" go2 %0d", i)};
      if (unset(c1[i]))  absent = {absent, $sformatf(" c1 %0d", i)};
      if (unset(c2[i]))  absent = {absent, $sformatf(" c2 %0d", i)};
    end
    if (unset(vout_high)) absent = {absent, " vout_high"};
    if (unset(vout_low))  absent = {absent, " vout_low"};
    if (unset(vout_pd))   absent = {absent, " vout_pd"};
    if (problem == "" && absent != "")
      problem = {"'", name, "' lacks", absent};

    loaded = problem == "";
    if (!loaded)
      $display("bobpga %m: parameter file %s, outputs are NaN", problem);
  end

  // ----------------------------------------------------------------------------
  // Output pole, exact update per step
  // ----------------------------------------------------------------------------
  wire [2:0] a = {a2, a1, a0};
  wire [2:0] b = {b2, b1, b0};
  real vod;

  always begin : update
    real g, c, vod_target, vod_limit;

    // conductances and capacitances of the differential port, so half of CLOAD
    g = gm2[b] + go1[a] + go2[b];
    c = c1[a] + c2[b] + CLOAD / 2;

    // Icarus 13 gets $isunknown of a concatenation wrong, so each is checked alone
    if (!loaded || $isunknown(a) || $isunknown(b) || $isunknown(pd)) begin
      outp = NAN;
      outn = NAN;
    end else if (pd) begin
      vod  = 0.0;
      outp = vout_pd;
      outn = vout_pd;
    end else if (!(c > 0)) begin
      outp = NAN;
      outn = NAN;
    end else begin
      // c dvod/dt = gm1 (inp - inn) - g vod. With b = 0 the idle arrays' conductance
      // can be negative, and the output then runs to a limit with the input's sign.
      if (g != 0) begin
        vod_target = gm1[a] / g * (inp - inn);
        vod = vod_target + (vod - vod_target) * $exp(-STEP * g / c);
      end else
        vod = vod + gm1[a] * (inp - inn) * STEP / c;

      // swing limit, state clamped to avoid wind-up
      vod_limit = 2 * smaller(vout_high - vocm, vocm - vout_low);
      vod_limit = vod_limit > 0 ? vod_limit : 0.0;
      vod  = clip(vod, -vod_limit, vod_limit);
      outp = clip(vocm + vod / 2, vout_low, vout_high);
      outn = clip(vocm - vod / 2, vout_low, vout_high);
    end

    #(STEP * 1e9);
  end

endmodule
