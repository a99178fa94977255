// Behavioural model of the Etaquad detector, continuous time, with parameters fitted from block runs.
`include "disciplines.vams"
`include "constants.vams"

module etaquad_model(vdd, vss, inp, inn, atbp, atbn, out, outref, atout, atref,
                     rst, eq, hold, clear, fast, sel_norm, sel_test);
  inout vdd, vss, inp, inn, atbp, atbn, out, outref, atout, atref;
  inout rst, eq, hold, clear, fast, sel_norm, sel_test;
  electrical vdd, vss, inp, inn, atbp, atbn, out, outref, atout, atref;
  electrical rst, eq, hold, clear, fast, sel_norm, sel_test;

  // SQUARER
  parameter real beta = 87e-6 from (0:inf);      // A/V2, one pair device
  parameter real keq = 0.5 from (0:inf);         // gate overdrive per volt of V1 - V2
  parameter real nslope = 1.3 from [1:inf);      // slope factor of the turn-on
  parameter real theta = 0 from [0:inf);         // 1/V, mobility reduction
  parameter real vbias = 0;                      // overdrive of each pair gate at zero input, set by the servo
  // OUTPUT
  parameter real kmirror = 0.5 from (0:inf);     // pair current to iout
  parameter real rout = 500e3 from (0:inf);      // averager resistance
  parameter real voffset = 0;                    // residual at zero input, V(out) - V(outref)
  parameter real tau = 3.2e-6 from (0:inf);      // averager pole
  // SWITCHES AND TEST BUFFERS
  parameter real gswitch = 1e-3 from (0:inf);
  parameter real gbuffer = 1e-3 from (0:inf);
  parameter real vsharp = 0.02 from (0:inf);     // width of a control's logistic, V

  real ut, half, vd, iout, vo, cavg, pass;
  real on_rst, on_eq, on_hold, on_clear, on_fast, on_norm, on_test;

  // one pair device: EKV interpolation of the square law, mobility reduction by theta
  analog function real device_current;
    input w, beta, nslope, theta, ut;
    real w, beta, nslope, theta, ut, x, u;
    begin
      x = w / (2 * nslope * ut);
      if (x > 0)
        u = 2 * nslope * ut * (x + ln(1 + exp(-x)));
      else
        u = 2 * nslope * ut * ln(1 + exp(x));
      device_current = 0.5 * beta * u * u / (1 + theta * u);
    end
  endfunction

  // a logic control as a smooth 0 to 1 level about mid-supply
  analog function real level;
    input v, vhalf, vsharp;
    real v, vhalf, vsharp;
    begin
      level = 1 / (1 + exp(min(max(-(v - vhalf) / vsharp, -50), 50)));
    end
  endfunction

  analog begin
    ut = $vt;
    half = 0.5 * V(vdd, vss);
    on_rst = level(V(rst, vss), half, vsharp);
    on_eq = level(V(eq, vss), half, vsharp);
    on_hold = level(V(hold, vss), half, vsharp);
    on_clear = level(V(clear, vss), half, vsharp);
    on_fast = level(V(fast, vss), half, vsharp);
    on_norm = level(V(sel_norm, vss), half, vsharp);
    on_test = level(V(sel_test, vss), half, vsharp);

    // INPUT ROUTING
    // Equalize shorts the routed inputs and reset ties the gates, so either removes the signal.
    vd = (1 - on_eq) * (1 - on_rst) * (on_norm * V(inp, inn) + on_test * V(atbp, atbn));

    // CLASS-B PAIR LESS THE REPLICA
    iout = kmirror * (device_current(keq * vd + vbias, beta, nslope, theta, ut)
                      + device_current(-keq * vd + vbias, beta, nslope, theta, ut)
                      - 2 * device_current(vbias, beta, nslope, theta, ut));

    // AVERAGER
    // Hold opens both the zero block's pass switch and the resistor; fast leaves one of four units on out.
    vo = V(out, outref);
    pass = 1 - on_hold;
    cavg = tau / rout * (1 - 0.75 * on_fast);
    I(out, outref) <+ pass * ((vo - voffset) / rout - iout);
    I(out, outref) <+ cavg * ddt(vo);
    I(out, outref) <+ on_clear * gswitch * vo;

    // TEST BUFFERS
    I(atout, vss) <+ on_test * gbuffer * (V(atout, vss) - V(out, vss));
    I(atref, vss) <+ on_test * gbuffer * (V(atref, vss) - V(outref, vss));
  end
endmodule
