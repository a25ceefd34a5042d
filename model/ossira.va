// Ossira bias reference model

`include "constants.vams"
`include "disciplines.vams"

module ossira_model(vdda, vssa, vccd, iout, range_pin, trim5, trim4, trim3, trim2, trim1, trim0, enable);
  inout vdda, vssa, vccd, iout, range_pin, trim5, trim4, trim3, trim2, trim1, trim0, enable;
  electrical vdda, vssa, vccd, iout, range_pin, trim5, trim4, trim3, trim2, trim1, trim0, enable;

  // Core resistors at tnom, with the kit's quadratic temperature law
  parameter real tnom = 30.0;
  parameter real r1 = 1.0e5 from (0:inf);
  parameter real r2 = 1.6e6 from (0:inf);
  parameter real tc1 = 0.0;
  parameter real tc2 = 0.0;

  // PTAT core: VT ln(n) across R1, with the NMOS pair's offset
  parameter real ln_n = 2.079 from (0:inf);
  parameter real vos = 0.0;

  // CTAT core: VEB across R2, extrapolated band gap and curvature
  parameter real vg0 = 1.2 from (0:inf);
  parameter real veb0 = 0.7 from (0:inf);
  parameter real xti = 3.0;

  // Summing mirror weights of each core current at IOUT, 20 uA range
  parameter real a1 = 1.0;
  parameter real a2 = 1.0;

  // Trim step of 1% of the sum per code unit, and its measured gain
  parameter real step = 0.01;
  parameter real step_gain = 1.0;

  // 20 uA over 5 uA range current
  parameter real ratio = 4.0 from (0:inf);

  // Output conductance, supply coefficient and the pin voltages they refer to
  parameter real gout = 0.0 from [0:inf);
  parameter real vout0 = 1.0;
  parameter real kvdd = 0.0;
  parameter real vdd0 = 3.3 from (0:inf);

  // Logic threshold width and output compliance knee
  // Neither is fitted. The threshold smooths the pins over 20 mV so that a
  // pin edge stays continuous, and IOUT halves where VDDA stands vknee above
  // the pin, so that the output turns off smoothly on a supply ramp.
  parameter real vlogic = 0.02 from (0:inf);
  parameter real vknee = 0.6 from (0:inf);

  real temp, dt, vt, r1t, r2t, veb, iptat, ictat, isum;
  real half, sign, magnitude, code, low_range, lane_on, itrim, idc, headroom;

  analog begin
    // Core currents at this temperature
    temp = $temperature;
    dt = temp - (tnom + `P_CELSIUS0);
    vt = $vt;
    r1t = r1 * (1.0 + tc1 * dt + tc2 * dt * dt);
    r2t = r2 * (1.0 + tc1 * dt + tc2 * dt * dt);
    veb = vg0 - (vg0 - veb0) * temp / (tnom + `P_CELSIUS0) - xti * vt * ln(temp / (tnom + `P_CELSIUS0));
    iptat = (vt * ln_n + vos) / r1t;
    ictat = veb / r2t;
    isum = a1 * iptat + a2 * ictat;

    // Trim code, range and enable from the pins, read against VCCD / 2
    half = V(vccd, vssa) / 2.0;
    sign = 0.5 * (1.0 + tanh((V(trim5, vssa) - half) / vlogic));
    magnitude = 16.0 * 0.5 * (1.0 + tanh((V(trim4, vssa) - half) / vlogic))
              + 8.0 * 0.5 * (1.0 + tanh((V(trim3, vssa) - half) / vlogic))
              + 4.0 * 0.5 * (1.0 + tanh((V(trim2, vssa) - half) / vlogic))
              + 2.0 * 0.5 * (1.0 + tanh((V(trim1, vssa) - half) / vlogic))
              + 1.0 * 0.5 * (1.0 + tanh((V(trim0, vssa) - half) / vlogic));
    code = magnitude * (1.0 - 2.0 * sign);
    low_range = 0.5 * (1.0 + tanh((V(range_pin, vssa) - half) / vlogic));
    lane_on = 0.5 * (1.0 + tanh((V(enable, vssa) - half) / vlogic));

    // Trimmed sum, range, supply and output conductance
    itrim = isum * (1.0 + step * step_gain * code);
    idc = itrim * (1.0 - low_range * (1.0 - 1.0 / ratio)) * (1.0 + kvdd * (V(vdda, vssa) - vdd0));
    idc = idc - gout * (1.0 - low_range * (1.0 - 1.0 / ratio)) * (V(iout, vssa) - vout0);
    headroom = 0.5 * (1.0 + tanh(4.0 * (V(vdda, iout) - vknee) / vknee));

    // Lane enable
    // A disabled lane sources nothing, so its IOUT rests on its own load.
    I(vdda, iout) <+ lane_on * idc * headroom;
  end
endmodule
