`include "disciplines.vams"
`include "constants.vams"

module katro(vdd, vss, trim0, trim1, trim2, trim3, trim4, trim5, clk);
    inout vdd, vss;
    input trim0, trim1, trim2, trim3, trim4, trim5;
    output clk;
    electrical vdd, vss, trim0, trim1, trim2, trim3, trim4, trim5, clk;
    electrical vcap, src, state, shift;

    // ramp
    parameter real c = 1.25e-12 from (0:inf);
    parameter real ichg_zero = 0.62e-6 from (0:inf);
    parameter real ichg_code = 9.6e-9 from [0:inf);
    parameter real idis_zero = 0.62e-6 from (0:inf);
    parameter real idis_code = 9.6e-9 from [0:inf);
    // the ramp's current sources lose their current as a weak-inversion drain does, over
    // about one thermal voltage of room left to their rail
    parameter real vcomp = 0.025 from (0:inf);

    // v-to-i
    parameter real r = 470e3 from (0:inf);
    parameter real iref = 1e-6 from (0:inf);
    parameter real v0 = 0.48;
    parameter real nut = 0.035 from (0:inf);
    parameter real isink = 0.64e-6 from [0:inf);
    parameter real ifold = 1.86e-6 from (0:inf);
    parameter real lag_top = 0;
    parameter real lag_bottom = 0;
    parameter real tshift = 1e-9 from (0:inf);

    // trigger
    parameter real ilow = 0.33e-6 from (0:inf);
    parameter real ihigh = 0.97e-6 from (0:inf);
    parameter real tau_top = 20e-9 from (0:inf);
    parameter real tau_bottom = 20e-9 from (0:inf);
    parameter real iwidth = 0.1e-9 from (0:inf);
    parameter real sharpness = 5 from (0:inf);

    // supply and output
    parameter real vstart = 1.0 from (0:inf);
    parameter real vsoft = 0.05 from (0:inf);
    parameter real rout = 1e3 from (0:inf);
    parameter real gleak = 1e-12 from (0:inf);

    real code, on, ichg, idis, x, steer, room_top, room_bottom, iramp, lag, veff, ixn, ix, threshold, target, tau;

    analog begin
        // static trim pins, each read at half the supply
        code = 0.5 * (1 + tanh((V(trim0, vss) - V(vdd, vss) / 2) / vsoft))
             + 1.0 * (1 + tanh((V(trim1, vss) - V(vdd, vss) / 2) / vsoft))
             + 2.0 * (1 + tanh((V(trim2, vss) - V(vdd, vss) / 2) / vsoft))
             + 4.0 * (1 + tanh((V(trim3, vss) - V(vdd, vss) / 2) / vsoft))
             + 8.0 * (1 + tanh((V(trim4, vss) - V(vdd, vss) / 2) / vsoft))
             + 16.0 * (1 + tanh((V(trim5, vss) - V(vdd, vss) / 2) / vsoft));

        // bias and dac come up together once the supply passes vstart
        on = 0.5 * (1 + tanh((V(vdd, vss) - vstart) / vsoft));
        ichg = on * (ichg_zero + ichg_code * code);
        idis = on * (idis_zero + idis_code * code);

        // x is +1 while vcap charges and -1 while it discharges
        x = V(state, vss);
        steer = tanh(sharpness * x) / tanh(sharpness);

        // ramp: each current source scales by 1 - exp(-room/vcomp), with room the
        // voltage that vcap leaves it to its rail, as a weak-inversion drain does, and
        // past the rail it reverses, on the line that continues that law's slope, so
        // that the pull back into the supply grows with the distance and stays finite.
        // vcap therefore stays within vss to vdd, and so does the operating point. vcap
        // swings 0.4 V or more from either rail at the corners, where both factors are
        // 1 within 1e-6.
        room_top = V(vdd, vss) - V(vcap, vss);
        room_top = room_top > 0 ? 1 - exp(-room_top / vcomp) : room_top / vcomp;
        room_bottom = V(vcap, vss);
        room_bottom = room_bottom > 0 ? 1 - exp(-room_bottom / vcomp) : room_bottom / vcomp;
        iramp = (ichg * room_top * (1 + steer) - idis * room_bottom * (1 - steer)) / 2;
        I(vcap, vss) <+ c * ddt(V(vcap, vss)) + gleak * V(vcap, vss) - iramp;

        // v-to-i: xn in weak inversion with r and the sink on its source. ix lags
        // vcap by lag_top on the way up and lag_bottom on the way down, which is
        // taken as vcap less the lag times the ramp's slope. The shift follows
        // through a 1 ns pole, since taken at once it would close a loop with no
        // delay through the trigger's state, which stalls the solver for lags of
        // 30 ns and more.
        lag = (lag_top + lag_bottom) / 2 + steer * (lag_top - lag_bottom) / 2;
        I(shift, vss) <+ tshift * ddt(V(shift, vss)) + V(shift, vss) - lag * iramp / c;
        veff = V(vcap, vss) - V(shift, vss);
        ixn = iref * limexp((veff - V(src, vss) - v0) / nut);
        I(src, vss) <+ V(src, vss) / r + on * isink - ixn;
        ix = on * ifold - ixn;

        // trigger: the threshold moves with x, so the state regenerates. x heads
        // for -1 with tau_top once ix falls through ilow, and for +1 with
        // tau_bottom once it rises through ihigh.
        threshold = on * ((ilow + ihigh) / 2 - x * (ihigh - ilow) / 2);
        target = tanh((ix - threshold) / iwidth);
        tau = (tau_top + tau_bottom) / 2 + target * (tau_bottom - tau_top) / 2;
        // scaled by the mean tau, so that the node's currents are near 1 A
        I(state, vss) <+ (tau_top + tau_bottom) / 2 * (ddt(V(state, vss)) + (V(state, vss) - target) / tau);

        // output in phase with the charge state
        I(clk, vss) <+ (V(clk, vss) - V(vdd, vss) * (1 + steer) / 2) / rout;
    end
endmodule
