// Mbarel loop model

`include "constants.vams"
`include "disciplines.vams"

// EKV law of a MOS device on its gate drive, shared by the pass device, its
// replicas and the correction branches' output devices
`define EKV(v, scale, vth, slope) ((scale) * pow(ln(1 + limexp(((v) - (vth)) / (2 * (slope) * $vt))), 2))
`define PASS_CURRENT(vsg) `EKV(vsg, pass_is, pass_vth, pass_n)

// Internal state nodes carry currents as volts, 1 V per mA, so that a
// microampere sits well above the simulator's voltage tolerance.
`define SCALE 1e3

// gain of a branch against pass current, as its split diode takes over
`define FALL(fall, knee, current) (1 + (fall) * (current) / ((current) + (knee)))

module mbarel_ea(vin, vss, inp, inn, vg);
  inout vin, vss, inp, inn, vg;
  electrical vin, vss, inp, inn, vg;
  electrical drive;

  parameter real itail = 3e-6 from (0:inf);
  parameter real adapt = 0.006 from [0:inf);
  parameter real slope = 1.3 from (0:inf);
  parameter real rout = 1e8 from (0:inf);
  parameter real slew_tau = 0 from [0:inf);
  parameter real slew_power = 0;
  parameter real pass_is = 1e-3 from (0:inf);
  parameter real pass_vth = 0.7;
  parameter real pass_n = 1.3 from (0:inf);

  real tail, gm, target, tau;

  analog begin
    // tail grows with the pass current through its replica
    tail = itail + adapt * `PASS_CURRENT(V(vin, vg));
    gm = itail / (2 * slope * $vt);

    // Weak-inversion pair, INN above INP raises VG. The output resistance
    // to VIN enters as an input offset of (VG - VIN)/(gm rout), with gm of
    // the fixed tail, so the whole output current passes the tanh and is
    // zero at rest. A resistor to VIN, or an offset that scales with the
    // load-dependent tail, would turn the tail's growth into a negative
    // conductance at VG.
    target = tail * tanh((V(inn, inp) - V(vg, vin) / (gm * rout)) / (2 * slope * $vt));

    // The output current follows the pair's through one pole, which speeds
    // up as the tail grows. The pole sits after the tanh, so a large step
    // still gives at most the tail, only later.
    tau = slew_tau * pow(itail / tail, slew_power);
    I(drive) <+ V(drive) - `SCALE * target;
    I(drive) <+ tau * ddt(V(drive));
    I(vin, vg) <+ V(drive) / `SCALE;
  end
endmodule

module mbarel_pass(vin, vg, vout);
  inout vin, vg, vout;
  electrical vin, vg, vout;

  parameter real pass_is = 1e-3 from (0:inf);
  parameter real pass_vth = 0.7;
  parameter real pass_n = 1.3 from (0:inf);
  parameter real cgs = 2e-12 from [0:inf);
  parameter real cgd = 0.4e-12 from [0:inf);

  analog begin
    I(vin, vout) <+ `PASS_CURRENT(V(vin, vg));
    I(vin, vg) <+ cgs * ddt(V(vin, vg));
    I(vg, vout) <+ cgd * ddt(V(vg, vout));
  end
endmodule

module mbarel_div(vsns, vfb, vss);
  inout vsns, vfb, vss;
  electrical vsns, vfb, vss;

  parameter real rtop = 200e3 from (0:inf);
  parameter real rbottom = 200e3 from (0:inf);
  parameter real cff = 1e-12 from [0:inf);
  parameter real cfb = 0.1e-12 from [0:inf);

  analog begin
    I(vsns, vfb) <+ V(vsns, vfb) / rtop + cff * ddt(V(vsns, vfb));
    I(vfb, vss) <+ V(vfb, vss) / rbottom + cfb * ddt(V(vfb, vss));
  end
endmodule

module mbarel_cap(p, n);
  inout p, n;
  electrical p, n;

  parameter real c = 1e-12 from [0:inf);

  analog I(p, n) <+ c * ddt(V(p, n));
endmodule

// Each branch sums a level current and a rate current against its threshold,
// all referred to VG. The rate current passes the sense pole. The excess
// drives the gain stage, which charges the output device's gate from its
// rest level against the bleed and the diode, and the gate drives VG
// through the output device's law. K falls with the pass current. The
// level currents read the output error against the servo's reference,
// which follows VFB slowly, saturates beyond servo_width and stays within
// servo_range of VREF.
module mbarel_nlc(vin, vss, vref, vfb, vsns, vg);
  inout vin, vss, vref, vfb, vsns, vg;
  electrical vin, vss, vref, vfb, vsns, vg;
  electrical sink_level_out, sink_rate, sink_gate, source_level_out, source_rate, source_gate, replica;
  electrical servo;

  parameter real beta = 0.5 from (0:1];

  parameter real servo_tau = 20e-6 from (0:inf);
  parameter real servo_width = 0.03 from (0:inf);
  parameter real servo_range = 0.009 from (0:inf);

  parameter real sink_level = 100e-6 from (0:inf);
  parameter real sink_width = 0.05 from (0:inf);
  parameter real sink_threshold = 50e-6 from (0:inf);
  parameter real sink_level_tau = 10e-9 from (0:inf);
  parameter real sink_kcs = 30e-12 from [0:inf);
  parameter real sink_tau = 5e-9 from (0:inf);
  parameter real sink_max = 400e-6 from (0:inf);
  parameter real sink_clamp = 8e-3 from (0:inf);
  parameter real sink_fall = 3 from [0:inf);
  parameter real sink_knee = 0.3e-3 from (0:inf);
  parameter real sink_out_is = 20e-6 from (0:inf);
  parameter real sink_out_vth = 0.6;
  parameter real sink_out_n = 1.3 from (0:inf);
  parameter real sink_ratio = 5 from (0:inf);
  parameter real sink_bleed = 4e-6 from (0:inf);
  parameter real sink_bleed_knee = 0.08 from (0:inf);
  parameter real sink_rest = 0.05 from [0:inf);
  parameter real sink_cz = 165e-15 from (0:inf);

  parameter real source_level = 100e-6 from (0:inf);
  parameter real source_width = 0.05 from (0:inf);
  parameter real source_threshold = 50e-6 from (0:inf);
  parameter real source_level_tau = 10e-9 from (0:inf);
  parameter real source_kcs = 30e-12 from [0:inf);
  parameter real source_tau = 5e-9 from (0:inf);
  parameter real source_max = 400e-6 from (0:inf);
  parameter real source_floor = 20e-6 from (0:inf);
  parameter real source_fall = 1 from [0:inf);
  parameter real source_knee = 0.3e-3 from (0:inf);
  parameter real source_out_is = 5e-6 from (0:inf);
  parameter real source_out_vth = 0.6;
  parameter real source_out_n = 1.3 from (0:inf);
  parameter real source_ratio = 5 from (0:inf);
  parameter real source_bleed = 4e-6 from (0:inf);
  parameter real source_bleed_knee = 0.08 from (0:inf);
  parameter real source_rest = 0.05 from [0:inf);
  parameter real source_cz = 165e-15 from (0:inf);

  parameter real rest_current = 50e-6 from (0:inf);
  parameter real keeper = 10e-6 from [0:inf);
  parameter real knee = 0.1e-6 from (0:inf);
  parameter real replica_tau = 50e-9 from (0:inf);

  parameter real pass_is = 1e-3 from (0:inf);
  parameter real pass_vth = 0.7;
  parameter real pass_n = 1.3 from (0:inf);

  real error, trim, ipass, ireplica, floor_share, drive, excess, stage_rest, shift, vz;

  analog begin
    // Output error referred to VOUT against the servo's reference. The
    // servo's state is the trim pair's drive, so the reference stops at
    // servo_range while the state may wind on. A leak of a thousandth of
    // the servo's rate gives the state a DC solution beyond the range.
    trim = servo_range * tanh(V(servo));
    error = V(vfb, vref) / beta - trim;
    I(servo) <+ servo_tau * ddt(V(servo)) + 1e-3 * V(servo)
      - servo_width / servo_range * tanh(error / servo_width);

    // Pass current seen by the replicas. The clamps' replicas drive nodes
    // biased at a few microamps, so they see the pass current late.
    ipass = `PASS_CURRENT(V(vin, vg));
    I(replica) <+ V(replica) - `SCALE * ipass;
    I(replica) <+ replica_tau * ddt(V(replica));
    ireplica = max(V(replica) / `SCALE, 1e-12);
    floor_share = pow(source_floor, 5) / (pow(ireplica, 5) + pow(source_floor, 5));

    // Level currents pass the pole of the pair's long diode loads, so a step
    // of VFB reaches the branches late.
    I(sink_level_out) <+ V(sink_level_out) - `SCALE * sink_level * tanh(-error / sink_width);
    I(sink_level_out) <+ sink_level_tau * ddt(V(sink_level_out));
    I(source_level_out) <+ V(source_level_out) - `SCALE * source_level * tanh(error / source_width);
    I(source_level_out) <+ source_level_tau * ddt(V(source_level_out));

    // sense poles of the rate inputs
    I(sink_rate) <+ V(sink_rate) + `SCALE * sink_kcs * ddt(V(vsns));
    I(sink_rate) <+ sink_tau * ddt(V(sink_rate));
    I(source_rate) <+ V(source_rate) - `SCALE * source_kcs * ddt(V(vsns));
    I(source_rate) <+ source_tau * ddt(V(source_rate));

    // Sink branch. The gain stage rests at the current that holds the gate
    // at its rest level, and the stage must first make up the bleed's
    // deficit, shift, before the output device conducts. The fitted
    // threshold is that of the output current, so the shift is added back.
    stage_rest = sink_bleed * (1 - limexp(-sink_rest / sink_bleed_knee))
      + `EKV(sink_rest, sink_out_is, sink_out_vth, sink_out_n) / sink_ratio;
    shift = sink_ratio * (sink_bleed - stage_rest);
    drive = (V(sink_level_out) + V(sink_rate)) / `SCALE - sink_threshold + shift;
    excess = 0.5 * (drive + sqrt(drive * drive + knee * knee));
    excess = excess / (1 + limexp((ireplica - sink_clamp) / (0.1 * sink_clamp)));
    excess = sink_max * tanh(excess / sink_max);
    vz = V(sink_gate);
    I(sink_gate) <+ sink_cz * ddt(vz) + sink_bleed * (1 - limexp(-vz / sink_bleed_knee)) - stage_rest - excess / sink_ratio;
    I(sink_gate) <+ `FALL(sink_fall, sink_knee, ireplica) / `FALL(sink_fall, sink_knee, rest_current)
      * `EKV(vz, sink_out_is, sink_out_vth, sink_out_n) / sink_ratio;
    I(vg, vss) <+ `EKV(vz, sink_out_is, sink_out_vth, sink_out_n);

    // source branch, its gate counted down from VIN, off below its floor
    stage_rest = source_bleed * (1 - limexp(-source_rest / source_bleed_knee))
      + `EKV(source_rest, source_out_is, source_out_vth, source_out_n) / source_ratio;
    shift = source_ratio * (source_bleed - stage_rest);
    drive = (V(source_level_out) + V(source_rate)) / `SCALE - source_threshold + shift;
    excess = 0.5 * (drive + sqrt(drive * drive + knee * knee));
    excess = excess * (1 - floor_share);
    excess = source_max * tanh(excess / source_max);
    vz = V(source_gate);
    I(source_gate) <+ source_cz * ddt(vz) + source_bleed * (1 - limexp(-vz / source_bleed_knee)) - stage_rest
      - excess / source_ratio;
    I(source_gate) <+ `FALL(source_fall, source_knee, ireplica) / `FALL(source_fall, source_knee, rest_current)
      * `EKV(vz, source_out_is, source_out_vth, source_out_n) / source_ratio;
    I(vin, vg) <+ `EKV(vz, source_out_is, source_out_vth, source_out_n);

    // keeper holds the pass current near the source branch's floor
    I(vg, vss) <+ keeper * floor_share;
  end
endmodule
