// gendualmod real-number model

// One clock cycle is one modulator cycle. The loop is architecture.md's, in volts at the circuit's
// nodes: x1 and x2 are the differential integrator outputs sampled at the falling edge of ph1e, so
// x1 = b1 * x1_loop and x2 = b1 * b2 * x2_loop, and full scale is +-1 V (refp - refn).
//
//   v[n]    = sign(g_u u[n] + g_x1 x1[n] + g_x2 x2[n] - v_os)
//   x1[n+1] = pole1 x1[n] + gain1 (b1 (u[n] + e1[n] - v[n]) - (g / b2) x2[n]) - settling loss
//   x2[n+1] = pole2 x2[n] + gain2 b2 (x1[n] + e2[n])
//
// Each term's value comes from a block run at the same corner and mode (model/bench.py writes them
// as plusargs into model.params); doc/model.md lists where each comes from.
//
// Agreement interface: +noise=0 switches every noise term off, the state starts at zero or at
// +x1_init= and +x2_init= (volts), +cycles=N sets the length, +input=FILE reads u[n] (one value a
// line, volts differential) in place of the built-in cosine u = amplitude cos(2 pi n / tone_cycles),
// and +trace=FILE writes, for each cycle, n, u, x1 (volts, sampled at the end of phase 1), x2, v,
// the comparator input w (the summer's output less v_os) and the comparator's own decision q.
// model/model.py runs it.
//
// Forced runs, for the agreement bench: +decisions=FILE takes v[n] from a file of one 1 or 0 a line
// in place of q[n], so the model follows another loop's bit sequence; +x1_in=FILE and +x2_in=FILE
// give the summer, integrator 2 (x1) and the resonator path (x2) another loop's states, one value a
// line in volts, in place of the model's own. Integrator 1 and the trace's x1 and x2 stay the model's.
`timescale 1ns / 1ps
`default_nettype none

module gendualmod_model;

  localparam real TWO_PI = 6.283185307179586;

  // run length, stimulus, seed and outputs
  integer cycles;
  real    amplitude;
  real    tone_cycles;
  // Lint reads seed as unused because it ignores $random's seed argument; Icarus, which runs the
  // model, draws from it.
  /* verilator lint_off UNUSEDSIGNAL */
  integer seed;
  /* verilator lint_on UNUSEDSIGNAL */
  integer noise;
  string  input_path;
  string  bits_path;
  string  trace_path;
  string  decisions_path;
  string  x1_in_path;
  string  x2_in_path;

  // loop coefficients: capacitor ratios, resonator and summer
  real b1;       // Cs1 / Ci1
  real b2;       // Cs2 / Ci2
  real g;        // resonator coefficient of the normalised loop, from int1_g
  real g_u;      // summer gains to the comparator input, from summer
  real g_x1;
  real g_x2;
  real v_os;     // comparator offset at the summer output, from cmp_offset

  // finite OTA gain, from ota1_ac and ota2_ac
  real pole1;    // 1 - leak of integrator 1
  real gain1;    // 1 - gain error of integrator 1
  real pole2;
  real gain2;

  // settling of integrator 1, from ota1_step and ota1_ac
  real tau;      // linear time constant, s
  real slew;     // slew rate of x1, V/s
  real t_int;    // integration time of phase 2, s
  real kick;     // output kick at phase 2's start against the step, opposite way
  real beta1;    // feedback factor in the integration phase

  // output swing, differential
  real swing1;
  real swing2;

  // noise, rms volts a cycle
  real sigma_kt1;       // kT/C of Cs1, two phases, two sides
  real sigma_ota_band;  // OTA1 in band, 1/f included: estimate from .noise
  real sigma_ota_wide;  // OTA1 white noise sampled at the end of phase 2: estimate from .noise
  real sigma_kt2;       // kT/C of Cs2, referred to x1
  real sigma_e1;        // all three at integrator 1

  // state and per-cycle terms
  real    x1;
  real    x2;
  real    u;
  real    v;
  real    e1;
  real    e2;
  real    step1;
  real    comparator_in;
  real    q;
  real    x1_seen;
  real    x2_seen;
  integer decision;
  integer n;
  integer input_file;
  integer decisions_file;
  integer x1_in_file;
  integer x2_in_file;
  integer bits_file;
  integer trace_file;
  logic   clk;

  // read one real plusarg, which must be there
  function automatic real required_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model: plusarg +%s= is missing", name);
    return value;
  endfunction

  function automatic integer required_integer(input string name);
    integer value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "model: plusarg +%s= is missing", name);
    return value;
  endfunction

  // draw two independent unit normal values (Box-Muller on two uniform draws in (0, 1))
  task automatic draw_normal_pair(output real first, output real second);
    real radius;
    real angle;
    radius = $sqrt(-2.0 * $ln(($random(seed) + 2147483648.5) / 4294967297.0));
    angle = TWO_PI * ($random(seed) + 2147483648.5) / 4294967297.0;
    first = radius * $cos(angle);
    second = radius * $sin(angle);
  endtask

  // hold a differential output inside its swing
  function automatic real clip(input real value, input real limit);
    if (value > limit) return limit;
    if (value < -limit) return -limit;
    return value;
  endfunction

  // charge that the phase-2 transient leaves on Cs1, as a change of x1
  // The output must cover the step plus the kick; it slews at slew until it is within slew * tau of
  // its final value and then settles with tau. The residual e of the output at the end of phase 2
  // puts beta1 * e on the summing node, and Cs1 leaves with that charge: x1 loses b1 * beta1 * e.
  function automatic real settling_loss(input real step);
    real excursion;
    real slewing;
    real residual;
    excursion = (step < 0.0 ? -step : step) * (1.0 + kick);
    if (excursion <= slew * tau) begin
      residual = excursion * $exp(-t_int / tau);
    end else begin
      slewing = excursion / slew - tau;
      if (slewing >= t_int) residual = excursion - slew * t_int;
      else residual = slew * tau * $exp(-(t_int - slewing) / tau);
    end
    return (step < 0.0 ? -1.0 : 1.0) * b1 * beta1 * residual;
  endfunction

  // read the run and every term
  initial begin
    cycles = required_integer("cycles");
    seed = required_integer("seed");
    noise = required_integer("noise");
    b1 = required_real("b1");
    b2 = required_real("b2");
    g = required_real("g");
    g_u = required_real("g_u");
    g_x1 = required_real("g_x1");
    g_x2 = required_real("g_x2");
    v_os = required_real("v_os");
    pole1 = required_real("pole1");
    gain1 = required_real("gain1");
    pole2 = required_real("pole2");
    gain2 = required_real("gain2");
    tau = required_real("tau");
    slew = required_real("slew");
    t_int = required_real("t_int");
    kick = required_real("kick");
    beta1 = required_real("beta1");
    swing1 = required_real("swing1");
    swing2 = required_real("swing2");
    sigma_kt1 = required_real("sigma_kt1");
    sigma_ota_band = required_real("sigma_ota_band");
    sigma_ota_wide = required_real("sigma_ota_wide");
    sigma_kt2 = required_real("sigma_kt2");
    sigma_e1 = $sqrt(sigma_kt1 ** 2 + sigma_ota_band ** 2 + sigma_ota_wide ** 2);
    if (cycles < 1) $fatal(1, "model: +cycles=%0d is not positive", cycles);
    if (tau <= 0.0 || slew <= 0.0 || t_int <= 0.0) $fatal(1, "model: tau, slew and t_int must be positive");

    // take u from a file, or the built-in cosine
    input_file = 0;
    if ($value$plusargs("input=%s", input_path)) begin
      input_file = $fopen(input_path, "r");
      if (input_file == 0) $fatal(1, "model: cannot read %s", input_path);
    end else begin
      amplitude = required_real("amplitude");
      tone_cycles = required_real("tone_cycles");
      if (tone_cycles <= 0.0) $fatal(1, "model: +tone_cycles= must be positive");
    end

    // take v, x1 and x2 from files in a forced run
    open_input("decisions", decisions_path, decisions_file);
    open_input("x1_in", x1_in_path, x1_in_file);
    open_input("x2_in", x2_in_path, x2_in_file);

    // open the outputs asked for
    bits_file = 0;
    trace_file = 0;
    if ($value$plusargs("bits=%s", bits_path)) begin
      bits_file = $fopen(bits_path, "w");
      if (bits_file == 0) $fatal(1, "model: cannot write %s", bits_path);
    end
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "model: cannot write %s", trace_path);
      $fdisplay(trace_file, "n u x1_v x2_v v w_v q");
    end

    // start from zero state, or the state given, and step the loop once a cycle
    if (!$value$plusargs("x1_init=%f", x1)) x1 = 0.0;
    if (!$value$plusargs("x2_init=%f", x2)) x2 = 0.0;
    for (n = 0; n < cycles; n = n + 1) begin
      @(posedge clk);
      step_loop();
    end
    if (bits_file != 0) $fclose(bits_file);
    if (trace_file != 0) $fclose(trace_file);
    if (input_file != 0) $fclose(input_file);
    if (decisions_file != 0) $fclose(decisions_file);
    if (x1_in_file != 0) $fclose(x1_in_file);
    if (x2_in_file != 0) $fclose(x2_in_file);
    $finish;
  end

  // open the file that a plusarg names, or give handle 0 when there is none
  task automatic open_input(input string name, output string path, output integer handle);
    handle = 0;
    path = "";
    if ($value$plusargs({name, "=%s"}, path)) begin
      handle = $fopen(path, "r");
      if (handle == 0) $fatal(1, "model: cannot read %s", path);
    end
  endtask

  // read one real a line from a forcing file
  function automatic real read_state(input integer handle, input string path);
    real value;
    if ($fscanf(handle, "%f", value) != 1) $fatal(1, "model: %s ends or is not a number at line %0d", path, n + 1);
    return value;
  endfunction

  // clock the loop, one period a modulator cycle
  initial begin
    clk = 1'b0;
    forever #125 clk = ~clk;
  end

  // one cycle of the loop
  task automatic step_loop();
    // take this cycle's input
    if (input_file != 0) begin
      if ($fscanf(input_file, "%f", u) != 1) $fatal(1, "model: %s ends or is not a number at line %0d", input_path, n + 1);
    end else begin
      u = amplitude * $cos(TWO_PI * n / tone_cycles);
    end

    // draw the noise referred to each integrator's input
    // The terms at integrator 1 are independent, so one draw of their root-sum-square serves.
    e1 = 0.0;
    e2 = 0.0;
    if (noise != 0) begin
      draw_normal_pair(e1, e2);
      e1 = sigma_e1 * e1;
      e2 = sigma_kt2 * e2;
    end

    // take the states the summer and the integrators see: the model's own, or another loop's
    x1_seen = (x1_in_file != 0) ? read_state(x1_in_file, x1_in_path) : x1;
    x2_seen = (x2_in_file != 0) ? read_state(x2_in_file, x2_in_path) : x2;

    // decide at the strobe
    comparator_in = g_u * u + g_x1 * x1_seen + g_x2 * x2_seen;
    q = (comparator_in > v_os) ? 1.0 : -1.0;

    // feed back the decision: the comparator's, or the forced one
    v = q;
    if (decisions_file != 0) begin
      // %d reads x and z as well: take 0 and 1 only
      if ($fscanf(decisions_file, "%d", decision) != 1 || (decision !== 0 && decision !== 1))
        $fatal(1, "model: %s ends or is not 1 or 0 at line %0d", decisions_path, n + 1);
      v = (decision == 1) ? 1.0 : -1.0;
    end

    // record the cycle
    if (bits_file != 0) $fdisplay(bits_file, "%0d", v > 0.0);
    if (trace_file != 0) $fdisplay(trace_file, "%0d %.9e %.9e %.9e %0d %.9e %0d", n, u, x1, x2, (v > 0.0) ? 1 : -1,
                                   comparator_in - v_os, (q > 0.0) ? 1 : -1);

    // integrate: Cs1 with the decision, Cg from x2, then the settling loss and the swing
    step1 = gain1 * (b1 * (u + e1 - v) - (g / b2) * x2_seen);
    step1 = step1 - settling_loss(step1);
    x2 = clip(pole2 * x2 + gain2 * b2 * (x1_seen + e2), swing2);
    x1 = clip(pole1 * x1 + step1, swing1);
  endtask

endmodule

`default_nettype wire
