`include "constants.vams"
`include "disciplines.vams"

module buck_hold(IN, VDD, VSS, VDDH, VX, OUT, BLK, NOISE, VOA, VOB);
inout IN, VDD, VSS, VDDH, VX, OUT, BLK, NOISE, VOA, VOB;
electrical IN, VDD, VSS, VDDH, VX, OUT, BLK, NOISE, VOA, VOB;

// state of the continuous helpers, each a dimensionless level from 0 to 1 held as a voltage
electrical command;       // IN, delayed by the pulse generator's input delay
electrical set_timer;     // time since command rose, against the SET width
electrical rst_timer;     // time since command fell, against the RST width
electrical set_copy;      // SET as it reaches the copies, after the mirror's turn-on
electrical rst_copy;      // RST as it reaches the copies
electrical rst_held;      // a RST that came while OUT was high, kept until OUT falls or a SET comes
electrical buffer;        // the output buffer's inner node
electrical edge_blank;    // a rising VX edge, held for the blanking lag after it ends
electrical vx_slope;      // dVX/dt in V/ns, filtered over t_slope
electrical vddh_slope;    // dVDDH/dt in V/ns, filtered over t_slope
electrical snubber;       // the decoupling's damping node

// PULSE GENERATOR
parameter real t_set = 0.3e-9 from (0:inf);       // IN rising to SET, s
parameter real t_rst = 0.3e-9 from (0:inf);       // IN falling to RST, s
parameter real t_pulse_set = 2.0e-9 from (0:inf); // SET width, s
parameter real t_pulse_rst = 2.0e-9 from (0:inf); // RST width, s

// INPUT PAIR AND MIRRORS
parameter real i_signal = 300e-6 from (0:inf);    // pair current during a pulse, A
parameter real copy_ratio = 1.0 from (0:inf);     // latch-node current per pair current
parameter real copy_mismatch = 0.0 from (-1:1);   // side B's copies against side A's, relative
parameter real t_mirror_set = 0.2e-9 from [0:inf);  // SET to full copy current, s
parameter real t_mirror_rst = 0.2e-9 from [0:inf);  // RST to full copy current, s
parameter real c_p1a = 7.5e-15 from [0:inf);      // V2A to quiet nets, F
parameter real c_p1b = 7.5e-15 from [0:inf);      // V2B to quiet nets, F
parameter real r_noise = 1e3 from (0:inf);        // NOISE input resistance, Ohm

// LATCH
parameter real c_latch = 20e-15 from (0:inf);     // capacitance of each latch node, F
parameter real i_latch = 10e-6 from (0:inf);      // largest restoring current of each inverter, A
parameter real v_latch = 0.1 from (0:inf);        // latch input swing of its tanh, V
parameter real v_comply = 0.05 from (0:inf);      // copies' compliance at the rails, V

// OUTPUT BUFFER
parameter real t_buffer_rise = 0.1e-9 from (0:inf);  // VOA through VDR/2 to OUT rising, s
parameter real t_buffer_fall = 0.1e-9 from (0:inf);  // VOA through VDR/2 to OUT falling, s
parameter real r_out = 100 from (0:inf);             // OUT pull-up and pull-down resistance, Ohm

// BLANKING
parameter integer blanking = 1 from [0:1];          // 1: BLK from OUT and the VX edge as well as the BLK pin
parameter real t_blank_lag = 0.5e-9 from [0:inf);   // from the edge's 90% point to BLK low, s
parameter real edge_slew = 15e9 from (0:inf);       // VX slope taken as an edge, above the ring that follows one, V/s

// FLOATING SUPPLY
parameter real c_decap = 5e-12 from (0:inf);      // VDDH to VX decoupling, F
parameter real c_snubber = 10e-12 from (0:inf);   // damping capacitor, VDDH to snubber, F
parameter real r_snubber = 10 from (0:inf);       // damping resistor, snubber to VX, Ohm

// HELPERS
parameter real c_state = 1e-12 from (0:inf);      // scale of the helper states' currents, F
parameter real t_fast = 10e-12 from (0:inf);      // reset time of the helper states, s
parameter real t_slope = 10e-12 from (0:inf);     // filter of the slopes of VX and VDDH, s

real vdd, vdr, va, vb, x_in, x_cmd, x_pulse, x_set, x_rst, tau;
real set_on, rst_on, x_held, rst_drive, slope, i_cm, i_a, i_b, i_pa, i_pb, gate;
real target_a, target_b, x_buffer, x_out, out_high;
real x_edge, on_edge, blank, blk_pin;

analog function real step;  // smooth step from 0 to 1 about 0
  input x;
  real x;
  step = 0.5 * (1 + tanh(x));
endfunction

analog function real room;  // 1 more than a few widths from a rail, 0 past it
  input x, width;
  real x, width;
  if (x / width > 30)
    room = 1;
  else
    room = tanh(ln(1 + exp(x / width)));
endfunction

analog begin
  vdd = V(VDD, VSS);
  vdr = V(VDDH, VX);
  va = V(VOA, VX);
  vb = V(VOB, VX);
  out_high = step((V(OUT, VX) - vdr / 2) / 0.05);

  // PULSE GENERATOR
  // command follows IN after t_set or t_rst. Each edge has its own timer, which runs
  // while command holds its new level and resets fast on the other, so that a pulse keeps
  // its width after a short high or low. SET lasts while the set timer is below half.
  x_in = step((V(IN, VSS) - vdd / 2) / 0.02);
  x_cmd = V(command);
  tau = (t_set + (t_rst - t_set) * step((x_cmd - x_in) / 0.02)) / ln(2);
  I(command) <+ c_state * (ddt(V(command)) - (x_in - x_cmd) / tau);
  x_cmd = step((x_cmd - 0.5) / 0.01);
  x_pulse = V(set_timer);
  tau = (t_fast + (t_pulse_set - t_fast) * x_cmd) / ln(2);
  I(set_timer) <+ c_state * (ddt(V(set_timer)) - (x_cmd - x_pulse) / tau);
  set_on = x_cmd * (1 - step((x_pulse - 0.5) / 0.01));
  x_pulse = V(rst_timer);
  tau = (t_fast + (t_pulse_rst - t_fast) * (1 - x_cmd)) / ln(2);
  I(rst_timer) <+ c_state * (ddt(V(rst_timer)) - (1 - x_cmd - x_pulse) / tau);
  rst_on = (1 - x_cmd) * (1 - step((x_pulse - 0.5) / 0.01));

  // HELD RST
  // BLK is high whenever OUT is high, so a RST is held until OUT falls or a later SET ends
  // it; t_mirror_rst takes in its detection. The held RST resets the latch directly, so it
  // acts whatever the blanking (LATCH below).
  x_held = V(rst_held);
  I(rst_held) <+ c_state * (ddt(V(rst_held))
    - (rst_on * out_high * (1 - x_held) - (1 - out_high * (1 - set_on)) * x_held) / t_fast);
  x_held = step((x_held - 0.5) / 0.02);
  rst_drive = 1 - (1 - rst_on) * (1 - x_held);

  // MIRROR TURN-ON
  // V2A must fall by a threshold before the copies conduct; the turn-off is fast.
  // Every helper state moves in t_fast at least, so a zero delay stays finite.
  x_set = V(set_copy);
  tau = (t_fast + t_mirror_set * step((set_on - x_set) / 0.02)) / ln(2);
  I(set_copy) <+ c_state * (ddt(V(set_copy)) - (set_on - x_set) / tau);
  x_rst = V(rst_copy);
  tau = (t_fast + t_mirror_rst * step((rst_drive - x_rst) / 0.02)) / ln(2);
  I(rst_copy) <+ c_state * (ddt(V(rst_copy)) - (rst_drive - x_rst) / tau);
  x_set = step((x_set - 0.5) / 0.02);
  x_rst = step((x_rst - 0.5) / 0.02);

  // COMMON-MODE NOISE
  // A rising VDDH charges C_P1 through each diode P0; a falling one is taken by the clamp
  // QA/QB and copies nothing. The NOISE pin adds a common-mode current, shared as C_P1.
  // Each slope is a linear filter node, so that no nonlinear function takes a ddt() of a pin.
  I(vx_slope) <+ c_state / t_slope * (V(vx_slope) + t_slope * ddt(V(vx_slope)) - 1e-9 * ddt(V(VX, VSS)));
  I(vddh_slope) <+ c_state / t_slope * (V(vddh_slope) + t_slope * ddt(V(vddh_slope)) - 1e-9 * ddt(V(VDDH, VSS)));
  slope = 1e9 * V(vddh_slope);
  I(NOISE, VSS) <+ V(NOISE, VSS) / r_noise;
  i_cm = 0.5 * (slope + sqrt(slope * slope + 1e14));  // rising slope, rounded below 0.01 V/ns
  i_a = i_signal * x_set + c_p1a * i_cm + 2 * c_p1a / (c_p1a + c_p1b) * V(NOISE, VSS) / r_noise;
  i_b = i_signal * x_rst + c_p1b * i_cm + 2 * c_p1b / (c_p1a + c_p1b) * V(NOISE, VSS) / r_noise;
  i_a = 0.5 * (i_a + sqrt(i_a * i_a + 1e-16));
  i_b = 0.5 * (i_b + sqrt(i_b * i_b + 1e-16));

  // BLANKING
  // BLK is high while OUT is high until a RST is held, and from a rising VX edge until
  // t_blank_lag after it ends, whatever OUT.
  on_edge = step((1e9 * V(vx_slope) - edge_slew) / (0.2 * edge_slew));
  x_edge = V(edge_blank);
  tau = (t_fast + t_blank_lag * step((x_edge - on_edge) / 0.02)) / ln(2);
  I(edge_blank) <+ c_state * (ddt(V(edge_blank)) - (on_edge - x_edge) / tau);
  x_edge = step((x_edge - 0.5) / 0.01);
  blank = blanking * (1 - (1 - out_high * (1 - x_held)) * (1 - x_edge));
  blk_pin = step((V(BLK, VX) - vdr / 2) / 0.05);
  gate = (1 - blank) * (1 - blk_pin);

  // LATCH
  // Each side's copy pushes its own node up and pulls the other down, so a
  // common-mode current cancels on both nodes and only its mismatch remains.
  i_pa = copy_ratio * gate * i_a;
  i_pb = copy_ratio * (1 + copy_mismatch) * (gate * i_b + (1 - gate) * x_held * x_rst * i_signal);
  target_a = vdr * (1 - step((vb - vdr / 2) / v_latch));
  target_b = vdr * (1 - step((va - vdr / 2) / v_latch));
  I(VX, VOA) <+ i_latch * tanh((target_a - va) / v_latch)
    + i_pa * room(vdr - va, v_comply) - i_pb * room(va, v_comply);
  I(VX, VOB) <+ i_latch * tanh((target_b - vb) / v_latch)
    + i_pb * room(vdr - vb, v_comply) - i_pa * room(vb, v_comply);
  I(VOA, VX) <+ c_latch * ddt(va);
  I(VOB, VX) <+ c_latch * ddt(vb);

  // OUTPUT BUFFER
  x_out = step((va - vdr / 2) / 0.02);
  x_buffer = V(buffer);
  tau = (t_buffer_rise + (t_buffer_fall - t_buffer_rise) * step((x_buffer - x_out) / 0.02)) / ln(2);
  I(buffer) <+ c_state * (ddt(V(buffer)) - (x_out - x_buffer) / tau);
  x_out = step((x_buffer - 0.5) / 0.01);
  I(VDDH, OUT) <+ x_out * V(VDDH, OUT) / r_out;
  I(OUT, VX) <+ (1 - x_out) * V(OUT, VX) / r_out;

  // FLOATING SUPPLY
  I(VDDH, VX) <+ c_decap * ddt(V(VDDH, VX));
  I(VDDH, snubber) <+ c_snubber * ddt(V(VDDH, snubber));
  I(snubber, VX) <+ V(snubber, VX) / r_snubber;
end

endmodule
