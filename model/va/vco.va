// baize-clock ring oscillator and feedback dividers, behavioural

`include "constants.vams"
`include "disciplines.vams"

module vco(vbp, vbn, band0, band1, band2, ratio0, ratio1, ratio2, run, divrst, fb, vdd, vss);
  input vbp, vbn, band0, band1, band2, ratio0, ratio1, ratio2, run, divrst;
  output fb;
  inout vdd, vss;
  electrical vbp, vbn, band0, band1, band2, ratio0, ratio1, ratio2, run, divrst, fb, vdd, vss;
  electrical phase, age;

  // Every parameter is set from the fits. The defaults give a stopped oscillator, so a missing one shows.
  parameter real f0_0 = 0, f0_1 = 0, f0_2 = 0, f0_3 = 0, f0_4 = 0, f0_5 = 0, f0_6 = 0, f0_7 = 0;
  parameter real kp_0 = 0, kp_1 = 0, kp_2 = 0, kp_3 = 0, kp_4 = 0, kp_5 = 0, kp_6 = 0, kp_7 = 0;
  parameter real kn_0 = 0, kn_1 = 0, kn_2 = 0, kn_3 = 0, kn_4 = 0, kn_5 = 0, kn_6 = 0, kn_7 = 0;
  parameter real kq_0 = 0, kq_1 = 0, kq_2 = 0, kq_3 = 0, kq_4 = 0, kq_5 = 0, kq_6 = 0, kq_7 = 0;
  parameter real vbp0_0 = 0, vbp0_1 = 0, vbp0_2 = 0, vbp0_3 = 0, vbp0_4 = 0, vbp0_5 = 0, vbp0_6 = 0, vbp0_7 = 0;
  parameter real vbn0_0 = 0, vbn0_1 = 0, vbn0_2 = 0, vbn0_3 = 0, vbn0_4 = 0, vbn0_5 = 0, vbn0_6 = 0, vbn0_7 = 0;
  parameter real fmin_0 = 0, fmin_1 = 0, fmin_2 = 0, fmin_3 = 0, fmin_4 = 0, fmin_5 = 0, fmin_6 = 0, fmin_7 = 0;
  parameter real fmax_0 = 0, fmax_1 = 0, fmax_2 = 0, fmax_3 = 0, fmax_4 = 0, fmax_5 = 0, fmax_6 = 0, fmax_7 = 0;
  parameter real vbp_per_vbn = 0;
  parameter real bend_limit = 0.1 from (0:inf);
  parameter real latency = 0 from [0:inf);
  parameter real restart = 0 from [0:inf);
  parameter real restart_drift = 0 from (-1:inf);
  parameter real restart_tau = 1e-9 from (0:inf);
  parameter real running_step = 0 from [0:inf);
  parameter real fb_edge = 20e-12 from (0:inf);
  parameter real clamp_soft = 0.02 from (0:1);

  // The phase node holds divided cycles as volts on 1 pF. While divrst is high it is pulled to its start
  // value within about 10 ps.
  localparam real cphase = 1e-12;
  localparam real thold = 10e-12;

  real f0, kp, kn, kq, vbp0, vbn0, fmin, fmax;
  real half, dp, dn, bend, flin, soft, fhigh, freq, ratio, n, rate, run_on, reset_on;
  real since, started, settling;
  real start, width, wave, gate, distance, step;
  integer band;

  analog begin
    half = 0.5*V(vdd, vss);

    // band
    band = (V(band0, vss) > half) + 2*(V(band1, vss) > half) + 4*(V(band2, vss) > half);
    case (band)
      0: begin f0 = f0_0; kp = kp_0; kn = kn_0; kq = kq_0; vbp0 = vbp0_0; vbn0 = vbn0_0; fmin = fmin_0; fmax = fmax_0; end
      1: begin f0 = f0_1; kp = kp_1; kn = kn_1; kq = kq_1; vbp0 = vbp0_1; vbn0 = vbn0_1; fmin = fmin_1; fmax = fmax_1; end
      2: begin f0 = f0_2; kp = kp_2; kn = kn_2; kq = kq_2; vbp0 = vbp0_2; vbn0 = vbn0_2; fmin = fmin_2; fmax = fmax_2; end
      3: begin f0 = f0_3; kp = kp_3; kn = kn_3; kq = kq_3; vbp0 = vbp0_3; vbn0 = vbn0_3; fmin = fmin_3; fmax = fmax_3; end
      4: begin f0 = f0_4; kp = kp_4; kn = kn_4; kq = kq_4; vbp0 = vbp0_4; vbn0 = vbn0_4; fmin = fmin_4; fmax = fmax_4; end
      5: begin f0 = f0_5; kp = kp_5; kn = kn_5; kq = kq_5; vbp0 = vbp0_5; vbn0 = vbn0_5; fmin = fmin_5; fmax = fmax_5; end
      6: begin f0 = f0_6; kp = kp_6; kn = kn_6; kq = kq_6; vbp0 = vbp0_6; vbn0 = vbn0_6; fmin = fmin_6; fmax = fmax_6; end
      default: begin f0 = f0_7; kp = kp_7; kn = kn_7; kq = kq_7; vbp0 = vbp0_7; vbn0 = vbn0_7; fmin = fmin_7; fmax = fmax_7; end
    endcase

    // Frequency, linear in vbp and vbn and bent as vbp leaves the level that the bias gives with this vbn,
    // smoothly clamped to the band's window. The bend flattens the ring's answer to a kick that raises vbp,
    // so a kick that slows the ring counts for less than one that speeds it up.
    dp = V(vbp, vss) - vbp0;
    dn = V(vbn, vss) - vbn0;
    bend = bend_limit*tanh((dp - vbp_per_vbn*dn)/bend_limit);
    flin = f0 + kp*dp + kn*dn + kq*bend*bend;
    soft = clamp_soft*(fmax - fmin) + 1e6;
    fhigh = 0.5*(flin + fmax - sqrt((flin - fmax)*(flin - fmax) + soft*soft));
    freq = 0.5*(fhigh + fmin + sqrt((fhigh - fmin)*(fhigh - fmin) + soft*soft));

    // The transistor counter stops at M = 8, so ratio codes 5 to 7 divide by 16 as code 4 does.
    ratio = (V(ratio0, vss) > half) + 2*(V(ratio1, vss) > half) + 4*(V(ratio2, vss) > half);
    n = 2*min(ratio + 4, 8);

    run_on = 0.5*(1 + tanh((V(run, vss) - half)/10e-3));
    reset_on = 0.5*(1 + tanh((V(divrst, vss) - half)/10e-3));

    // time since run rose, one volt a nanosecond, held at zero while run is low
    I(age, vss) <+ cphase*ddt(V(age, vss));
    I(age, vss) <+ -cphase*1e9*run_on*($abstime > 0);
    I(age, vss) <+ (1 - run_on)*(cphase/thold)*V(age, vss);
    I(age, vss) <+ 1e-18*V(age, vss);

    // restart
    // The ring's first edge comes `restart` after run rises, and its frequency then settles from
    // 1 + restart_drift of its law with the time constant restart_tau.
    since = 1e-9*V(age, vss) - restart;
    started = 0.5*(1 + tanh(since/1e-12));
    settling = 1 + restart_drift*exp(-max(since, 0)/restart_tau);
    rate = run_on*started*settling*freq/n;

    // divided phase
    // The rate is held off in the operating point, where the node has no other path.
    start = -latency*freq/n;
    I(phase, vss) <+ cphase*ddt(V(phase, vss));
    I(phase, vss) <+ -cphase*(1 - reset_on)*rate*($abstime > 0);
    I(phase, vss) <+ reset_on*(cphase/thold)*(V(phase, vss) - start);
    I(phase, vss) <+ 1e-18*V(phase, vss);

    // fb rises at each whole divided cycle, with 10 to 90% edges of fb_edge
    width = fb_edge*`M_PI*max(rate, 1e6)/atanh(0.8);
    wave = 0.5*(1 + tanh(sin(`M_TWO_PI*V(phase, vss))/width));
    gate = 0.5*(1 + tanh((V(phase, vss) - 0.75)/0.02));
    V(fb, vss) <+ V(vdd, vss)*wave*gate*(1 - reset_on);

    // The steps close in on each fb edge and keep a 20th of an edge across it, so a bridge reads the edge
    // within a picosecond.
    distance = abs(V(phase, vss) - 0.5*floor(2*V(phase, vss) + 0.5));
    step = max(fb_edge/20, 0.5*distance/max(rate, 1e6));

    // A run that stands by for microseconds takes long steps while the ring is stopped and running_step while
    // it runs, where the lock window's bridges need short steps to read the pump pulses.
    if (running_step > 0 && run_on > 0.5)
      step = min(step, running_step);
    $bound_step(step);
  end
endmodule
