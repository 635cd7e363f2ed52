// nenwakefilter channel model

`include "constants.vams"
`include "disciplines.vams"

// X stage current, tanh-limited to its push and pull currents
`define LIMITED(drive, push, pull) ((drive) > 0 ? (push)*tanh((drive)/(push)) : (pull)*tanh((drive)/(pull)))

// The X target and the Z copy's lag are nodes held by RLAG. The follower's
// voltage noise enters the target as a current over RLAG, so the X stage
// carries it to Z as the transistors do.
`define RLAG 1e6

module nenwakefilter(VDD, VSS, IN, OUT, VCM);
  inout VDD, VSS, IN, OUT, VCM;
  electrical VDD, VSS, IN, OUT, VCM;
  electrical LP, XA, XB, EA, EB, WA, WB;

  // passives
  parameter real r1 = 2.41e6 from (0:inf);
  parameter real r2 = 2.56e6 from (0:inf);
  parameter real cr1 = 35e-15 from [0:inf);
  parameter real cr2 = 37e-15 from [0:inf);
  parameter real c1 = 24e-12 from (0:inf);
  parameter real c2 = 6e-12 from (0:inf);
  parameter real g1 = 0 from [0:inf);
  parameter real g2 = 0 from [0:inf);
  parameter real cin = 20e-15 from [0:inf);
  parameter real cxa = 15e-15 from [0:inf);
  parameter real cxb = 15e-15 from [0:inf);

  // CCII A, Y at LP, X at XA, Z at OUT
  parameter real beta_a = 1 from (0:inf);
  parameter real alpha_a = 1 from (0:inf);
  parameter real rx_a = 20e3 from (0:inf);
  parameter real tau_a = 1e-6 from [0:inf);
  parameter real cx_a = 0.3e-12 from [0:inf);
  parameter real cy_a = 0.5e-12 from [0:inf);
  parameter real rz_a = 100e6 from (0:inf);
  parameter real cz_a = 50e-15 from [0:inf);
  parameter real ipush_a = 200e-9 from (0:inf);
  parameter real ipull_a = 150e-9 from (0:inf);
  parameter real sv_a = 1e-12 from [0:inf);
  parameter real kv_a = 0 from [0:inf);
  parameter real si_a = 0 from [0:inf);
  parameter real ki_a = 0 from [0:inf);

  // CCII B, Y at VCM, X at XB, Z at LP
  parameter real beta_b = 1 from (0:inf);
  parameter real rx_b = 40e3 from (0:inf);
  parameter real tau_b = 1e-6 from [0:inf);
  parameter real cx_b = 0.3e-12 from [0:inf);
  parameter real rz_b = 400e6 from (0:inf);
  parameter real cz_b = 50e-15 from [0:inf);
  parameter real ipush_b = 100e-9 from (0:inf);
  parameter real ipull_b = 70e-9 from (0:inf);
  parameter real sv_b = 1e-12 from [0:inf);
  parameter real kv_b = 0 from [0:inf);
  parameter real si_b = 0 from [0:inf);
  parameter real ki_b = 0 from [0:inf);

  real ix_a, ix_b;

  analog begin
    // mid-supply reference
    V(VCM, VSS) <+ 0.5*V(VDD, VSS);

    // R1 from IN to XA, R2 from OUT to XB
    I(IN, XA) <+ V(IN, XA)/r1 + white_noise(4*`P_K*$temperature/r1, "r1");
    I(OUT, XB) <+ V(OUT, XB)/r2 + white_noise(4*`P_K*$temperature/r2, "r2");
    I(IN, VSS) <+ ddt((cr1 + cin)*V(IN, VSS));
    I(XA, VSS) <+ ddt((cr1 + cxa)*V(XA, VSS));
    I(OUT, VSS) <+ ddt(cr2*V(OUT, VSS));
    I(XB, VSS) <+ ddt((cr2 + cxb)*V(XB, VSS));

    // C1 on OUT, C2 on LP
    I(OUT, VSS) <+ ddt(c1*V(OUT, VSS)) + g1*V(OUT, VCM);
    I(LP, VSS) <+ ddt(c2*V(LP, VSS)) + g2*V(LP, VCM);

    // CCII A follower
    I(EA, VCM) <+ (V(EA, VCM) - alpha_a*V(LP, VCM))/`RLAG;
    I(EA, VCM) <+ white_noise(sv_a/(`RLAG*`RLAG), "follower_a") + flicker_noise(kv_a/(`RLAG*`RLAG), 1, "follower_a_flicker");
    I(LP, VSS) <+ ddt(cy_a*V(LP, VSS));

    // CCII A X stage and lagged Z copy
    ix_a = `LIMITED(V(EA, XA)/rx_a, ipush_a, ipull_a);
    I(VSS, XA) <+ ix_a;
    I(XA, VSS) <+ ddt(cx_a*V(XA, VSS));
    I(WA, VSS) <+ V(WA, VSS)/`RLAG - ix_a + ddt(tau_a*V(WA, VSS))/`RLAG;
    I(VSS, OUT) <+ beta_a*V(WA, VSS)/`RLAG;
    I(OUT, VCM) <+ V(OUT, VCM)/rz_a;
    I(OUT, VSS) <+ ddt(cz_a*V(OUT, VSS));
    I(OUT, VSS) <+ white_noise(si_a, "z_a") + flicker_noise(ki_a, 1, "z_a_flicker");

    // CCII B follower
    I(EB, VCM) <+ V(EB, VCM)/`RLAG;
    I(EB, VCM) <+ white_noise(sv_b/(`RLAG*`RLAG), "follower_b") + flicker_noise(kv_b/(`RLAG*`RLAG), 1, "follower_b_flicker");

    // CCII B X stage and lagged Z copy
    ix_b = `LIMITED(V(EB, XB)/rx_b, ipush_b, ipull_b);
    I(VSS, XB) <+ ix_b;
    I(XB, VSS) <+ ddt(cx_b*V(XB, VSS));
    I(WB, VSS) <+ V(WB, VSS)/`RLAG - ix_b + ddt(tau_b*V(WB, VSS))/`RLAG;
    I(VSS, LP) <+ beta_b*V(WB, VSS)/`RLAG;
    I(LP, VCM) <+ V(LP, VCM)/rz_b;
    I(LP, VSS) <+ ddt(cz_b*V(LP, VSS));
    I(LP, VSS) <+ white_noise(si_b, "z_b") + flicker_noise(ki_b, 1, "z_b_flicker");
  end
endmodule

// One conveyor alone, for the slew testbench
module nenwakefilter_ccii(VDD, VSS, Y, X, Z);
  inout VDD, VSS, Y, X, Z;
  electrical VDD, VSS, Y, X, Z;
  electrical E, W;

  parameter real beta = 1 from (0:inf);
  parameter real alpha = 1 from (0:inf);
  parameter real rx = 20e3 from (0:inf);
  parameter real tau = 1e-6 from [0:inf);
  parameter real cx = 0.3e-12 from [0:inf);
  parameter real cy = 0.5e-12 from [0:inf);
  parameter real rz = 100e6 from (0:inf);
  parameter real cz = 50e-15 from [0:inf);
  parameter real ipush = 200e-9 from (0:inf);
  parameter real ipull = 150e-9 from (0:inf);

  real middle, ix;

  analog begin
    middle = 0.5*V(VDD, VSS);

    // follower
    I(E, VSS) <+ (V(E, VSS) - middle - alpha*(V(Y, VSS) - middle))/`RLAG;
    I(Y, VSS) <+ ddt(cy*V(Y, VSS));

    // X stage and lagged Z copy
    ix = `LIMITED(V(E, X)/rx, ipush, ipull);
    I(VSS, X) <+ ix;
    I(X, VSS) <+ ddt(cx*V(X, VSS));
    I(W, VSS) <+ V(W, VSS)/`RLAG - ix + ddt(tau*V(W, VSS))/`RLAG;
    I(VSS, Z) <+ beta*V(W, VSS)/`RLAG;
    I(Z, VSS) <+ (V(Z, VSS) - middle)/rz + ddt(cz*V(Z, VSS));
  end
endmodule
