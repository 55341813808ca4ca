// Real-number state-space model of the venladder C-R-D filter, stepped at a fixed interval DT.
module venladder_model #(
  // TIME STEP
  // Explicit steps: DT must stay below the shortest node time constant, C_NA or C_NB over its conductance.
  parameter real DT = 2e-9,

  // SOURCE TERMINATION AND SERIES RESISTORS
  parameter real CS = 39.77e-12,      // Cs, in to ns
  parameter real RBS = 20.0e6,        // bleeder across Cs
  parameter real R1 = 395.4e3,
  parameter real R3 = 498.4e3,
  parameter real R5 = 343.8e3,

  // LOAD TERMINATION
  parameter real CL = 39.77e-12,      // CL, n5 to ground
  parameter real RBL = 21.24e6,       // bleeder from n5 to vcm

  // NODE CAPACITANCE TO GROUND
  parameter real C_NS = 1.0e-12,      // bleeder and resistor ends, wiring
  parameter real C_NA = 0.2e-12,      // FDNR port, resistor ends, wiring
  parameter real C_NB = 0.2e-12,
  parameter real C_N5 = 1.0e-12,

  // LOSSY FDNR ARMS, Z = Req + (1 - s tau) / (s^2 D)
  // D = C1 C2 (Rx2 + Rw1) times the gain product and Req = Rx1, so both follow the lock's unit Rx.
  parameter real RX = 97.0e3,         // unit (k = 1) Rx that the lock sets on the trim code
  parameter real D2_PER_RX = 3.2e-21, // fdnr2 D over the unit Rx, s^2/Ohm^2
  parameter real REQ2_PER_RX = 0.38,
  parameter real TAU2 = 0.0,          // residual loop lag, s
  parameter real D4_PER_RX = 2.6e-21,
  parameter real REQ4_PER_RX = 1.05,
  parameter real TAU4 = 0.0,

  // REFERENCES AND OUTPUT FOLLOWER
  parameter real VCM = 1.485,
  parameter real OUT_GAIN = 0.98,
  parameter real OUT_SHIFT = 0.7
) (
  input  logic clk,
  input  logic rst,                   // holds every state at its DC solution for the present vin
  input  real  vin,
  output real  vout
);

  localparam real D2 = D2_PER_RX * RX;
  localparam real REQ2 = REQ2_PER_RX * RX;
  localparam real D4 = D4_PER_RX * RX;
  localparam real REQ4 = REQ4_PER_RX * RX;

  // STATE
  // qs is the charge on ns less CS vin, so ns takes its share of a step in vin at once.
  // q1 is the charge through an arm and q2 its integral.
  real qs, va, vb, v5, q1_2, q2_2, q1_4, q2_4;
  real vin_last;

  // Voltage of an arm across its 1/(s^2 D) part
  function automatic real arm_v(input real q1, input real q2, input real d, input real tau);
    return (q2 - tau * q1) / d;
  endfunction

  // NODE EQUATIONS
  task automatic slope(input real u, input real s_qs, input real s_va, input real s_vb, input real s_v5,
                       input real s_q1_2, input real s_q2_2, input real s_q1_4, input real s_q2_4,
                       output real d_qs, output real d_va, output real d_vb, output real d_v5,
                       output real d_q1_2, output real d_q2_2, output real d_q1_4, output real d_q2_4);
    real vns, i1, i3, i5, i2, i4;
    vns = (s_qs + CS * u) / (CS + C_NS);
    i1 = (vns - s_va) / R1;
    i3 = (s_va - s_vb) / R3;
    i5 = (s_vb - s_v5) / R5;
    i2 = (s_va - VCM - arm_v(s_q1_2, s_q2_2, D2, TAU2)) / REQ2;
    i4 = (s_vb - VCM - arm_v(s_q1_4, s_q2_4, D4, TAU4)) / REQ4;
    d_qs = (u - vns) / RBS - i1;
    d_va = (i1 - i3 - i2) / C_NA;
    d_vb = (i3 - i5 - i4) / C_NB;
    d_v5 = (i5 - (s_v5 - VCM) / RBL) / (CL + C_N5);
    d_q1_2 = i2;
    d_q2_2 = s_q1_2;
    d_q1_4 = i4;
    d_q2_4 = s_q1_4;
  endtask

  // DC SOLUTION
  // No DC current flows into the arms, so the bleeders and series resistors divide vin - VCM.
  task automatic settle(input real u, output real s_qs, output real s_va, output real s_vb, output real s_v5,
                        output real s_q2_2, output real s_q2_4);
    real total, vns;
    total = RBS + R1 + R3 + R5 + RBL;
    vns = VCM + (u - VCM) * (R1 + R3 + R5 + RBL) / total;
    s_qs = (CS + C_NS) * vns - CS * u;
    s_va = VCM + (u - VCM) * (R3 + R5 + RBL) / total;
    s_vb = VCM + (u - VCM) * (R5 + RBL) / total;
    s_v5 = VCM + (u - VCM) * RBL / total;
    s_q2_2 = D2 * (s_va - VCM);
    s_q2_4 = D4 * (s_vb - VCM);
  endtask

  // HEUN STEP
  // The input moves in a straight line from its value at the last edge to its value at this one.
  always_ff @(posedge clk) begin
    real a_qs, a_va, a_vb, a_v5, a_q1_2, a_q2_2, a_q1_4, a_q2_4;  // slope at the start
    real b_qs, b_va, b_vb, b_v5, b_q1_2, b_q2_2, b_q1_4, b_q2_4;  // slope at the Euler end point
    real n_qs, n_va, n_vb, n_v5, n_q2_2, n_q2_4;
    if (rst) begin
      settle(vin, n_qs, n_va, n_vb, n_v5, n_q2_2, n_q2_4);
      qs <= n_qs;
      va <= n_va;
      vb <= n_vb;
      v5 <= n_v5;
      q1_2 <= 0.0;
      q2_2 <= n_q2_2;
      q1_4 <= 0.0;
      q2_4 <= n_q2_4;
    end else begin
      slope(vin_last, qs, va, vb, v5, q1_2, q2_2, q1_4, q2_4,
            a_qs, a_va, a_vb, a_v5, a_q1_2, a_q2_2, a_q1_4, a_q2_4);
      slope(vin, qs + DT * a_qs, va + DT * a_va, vb + DT * a_vb, v5 + DT * a_v5,
            q1_2 + DT * a_q1_2, q2_2 + DT * a_q2_2, q1_4 + DT * a_q1_4, q2_4 + DT * a_q2_4,
            b_qs, b_va, b_vb, b_v5, b_q1_2, b_q2_2, b_q1_4, b_q2_4);
      qs <= qs + 0.5 * DT * (a_qs + b_qs);
      va <= va + 0.5 * DT * (a_va + b_va);
      vb <= vb + 0.5 * DT * (a_vb + b_vb);
      v5 <= v5 + 0.5 * DT * (a_v5 + b_v5);
      q1_2 <= q1_2 + 0.5 * DT * (a_q1_2 + b_q1_2);
      q2_2 <= q2_2 + 0.5 * DT * (a_q2_2 + b_q2_2);
      q1_4 <= q1_4 + 0.5 * DT * (a_q1_4 + b_q1_4);
      q2_4 <= q2_4 + 0.5 * DT * (a_q2_4 + b_q2_4);
    end
    vin_last <= vin;
  end

  // OUTPUT FOLLOWER
  assign vout = OUT_GAIN * v5 + OUT_SHIFT;

endmodule
