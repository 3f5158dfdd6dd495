// Constant-gm bias generator, behavioural view
`include "constants.vams"
`include "disciplines.vams"

module cgm_bias_va(vdd, vss, out1, out2, out3, out4, out5, out6, out7, out8);
inout vdd, vss, out1, out2, out3, out4, out5, out6, out7, out8;
electrical vdd, vss, out1, out2, out3, out4, out5, out6, out7, out8;
electrical level;

// delivered current of one output, id<i><j> multiplies t^i v^j
// with t = (T - 27 C)/100 K and v = V_DD - 1.2 V
parameter real id00 = 0.0;
parameter real id01 = 0.0;
parameter real id02 = 0.0;
parameter real id10 = 0.0;
parameter real id11 = 0.0;
parameter real id12 = 0.0;
parameter real id20 = 0.0;
parameter real id21 = 0.0;
parameter real id22 = 0.0;
parameter real id30 = 0.0;
parameter real id31 = 0.0;
parameter real id32 = 0.0;

// supply current less the delivered currents, in the same form
parameter real iq00 = 0.0;
parameter real iq01 = 0.0;
parameter real iq02 = 0.0;
parameter real iq10 = 0.0;
parameter real iq11 = 0.0;
parameter real iq12 = 0.0;
parameter real iq20 = 0.0;
parameter real iq21 = 0.0;
parameter real iq22 = 0.0;
parameter real iq30 = 0.0;
parameter real iq31 = 0.0;
parameter real iq32 = 0.0;

// turn-on, settling, compliance and noise
parameter real von = 0.8;
parameter real vw = 0.05 from (0:inf);
parameter real tau = 1e-6 from (0:inf);
parameter real vsat = 0.1 from (0:inf);
parameter real lambda = 0.0;
parameter real noise = 0.0 from [0:inf);

// The lag node carries the current in units of 100 uA, so that its
// voltage sits near 1 V and the simulator's tolerances suit it.
localparam real scale = 1e-4;

real t, v, on, delivered, quiescent;

analog function real compliance;
  input headroom, vsat, lambda;
  real headroom, vsat, lambda;
  compliance = tanh(headroom/vsat)*(1 + lambda*headroom);
endfunction

analog begin
  t = ($temperature - `P_CELSIUS0 - 27.0)/100.0;
  v = V(vdd, vss) - 1.2;

  // evaluate the polynomials
  delivered = (id00 + v*(id01 + v*id02))
    + t*((id10 + v*(id11 + v*id12))
    + t*((id20 + v*(id21 + v*id22))
    + t*(id30 + v*(id31 + v*id32))));
  quiescent = (iq00 + v*(iq01 + v*iq02))
    + t*((iq10 + v*(iq11 + v*iq12))
    + t*((iq20 + v*(iq21 + v*iq22))
    + t*(iq30 + v*(iq31 + v*iq32))));
  on = (1 + tanh((V(vdd, vss) - von)/vw))/2;

  // settle through a first-order lag
  I(level) <+ V(level) - on*delivered/scale;
  I(level) <+ ddt(tau*V(level));

  // supply and output currents
  I(vdd, vss) <+ on*quiescent;
  I(vdd, out1) <+ scale*V(level)*compliance(V(vdd, out1), vsat, lambda);
  I(vdd, out2) <+ scale*V(level)*compliance(V(vdd, out2), vsat, lambda);
  I(vdd, out3) <+ scale*V(level)*compliance(V(vdd, out3), vsat, lambda);
  I(vdd, out4) <+ scale*V(level)*compliance(V(vdd, out4), vsat, lambda);
  I(vdd, out5) <+ scale*V(level)*compliance(V(vdd, out5), vsat, lambda);
  I(vdd, out6) <+ scale*V(level)*compliance(V(vdd, out6), vsat, lambda);
  I(vdd, out7) <+ scale*V(level)*compliance(V(vdd, out7), vsat, lambda);
  I(vdd, out8) <+ scale*V(level)*compliance(V(vdd, out8), vsat, lambda);

  // white output noise, one independent source an output
  I(vdd, out1) <+ white_noise(noise*noise, "out1");
  I(vdd, out2) <+ white_noise(noise*noise, "out2");
  I(vdd, out3) <+ white_noise(noise*noise, "out3");
  I(vdd, out4) <+ white_noise(noise*noise, "out4");
  I(vdd, out5) <+ white_noise(noise*noise, "out5");
  I(vdd, out6) <+ white_noise(noise*noise, "out6");
  I(vdd, out7) <+ white_noise(noise*noise, "out7");
  I(vdd, out8) <+ white_noise(noise*noise, "out8");
end
endmodule
