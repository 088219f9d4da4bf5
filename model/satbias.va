// satbias behavioural model

`include "constants.vams"
`include "disciplines.vams"

module satbias(vdd, vss, en, code4, code3, code2, code1, code0, search, iref,
               base_lna, base_mixer, base_lo, base_pa,
               coll_lna, coll_mixer, coll_lo, coll_pa, coll_ref);
    inout vdd, vss, en, code4, code3, code2, code1, code0, search, iref;
    inout base_lna, base_mixer, base_lo, base_pa;
    inout coll_lna, coll_mixer, coll_lo, coll_pa, coll_ref;
    electrical vdd, vss, en, code4, code3, code2, code1, code0, search, iref;
    electrical base_lna, base_mixer, base_lo, base_pa;
    electrical coll_lna, coll_mixer, coll_lo, coll_pa, coll_ref;
    electrical servo_lna, servo_mixer, servo_lo, servo_pa;

    branch (coll_lna, coll_ref) sense_lna;
    branch (coll_mixer, coll_ref) sense_mixer;
    branch (coll_lo, coll_ref) sense_lo;
    branch (coll_pa, coll_ref) sense_pa;

    // bandgap
    parameter real i0 = 10e-6 from (0:inf);
    parameter real a1 = 0;
    parameter real a2 = 0;
    parameter real s = 0;

    // trim DAC
    parameter real code_0 = 15.5 from (-64.5:inf);

    // mirror and channels
    parameter real n = 50 from (0:inf);
    parameter real b1 = 0;
    parameter real b2 = 0;

    // pins
    parameter real vlogic = 0.6 from (0:inf);
    parameter real vwidth = 0.02 from (0:inf);
    parameter real rout = 200 from (0:inf);
    parameter real rsense = 1e-3 from (0:inf);
    parameter real gservo = 1e-12 from [0:inf);
    parameter real cservo = 2e-9 from (0:inf);
    parameter real vstart = 0.8;

    real dt, enable, code, half, icore, iref_value, iload;
    real drive_lna, drive_mixer, drive_lo, drive_pa;
    real sensed_lna, sensed_mixer, sensed_lo, sensed_pa;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        dt = $temperature - `P_CELSIUS0 - 27;

        // read the logic pins
        enable = level(V(en, vss), vlogic, vwidth);
        code = 16 * level(V(code4, vss), vlogic, vwidth) + 8 * level(V(code3, vss), vlogic, vwidth)
             + 4 * level(V(code2, vss), vlogic, vwidth) + 2 * level(V(code1, vss), vlogic, vwidth)
             + level(V(code0, vss), vlogic, vwidth);
        half = 0.5 * (1 - level(V(search, vss), vlogic, vwidth));

        // currents
        icore = i0 * (1 + a1 * dt + a2 * dt * dt) * (1 + s * (V(vdd, vss) - 3.3));
        iref_value = 2 * icore * (64 + code + half) / (64.5 + code_0);
        iload = n * iref_value * (1 + b1 * dt + b2 * dt * dt);

        I(vss, iref) <+ enable * iref_value;

        // Sense each load's collector current as a branch current. OpenVAF drops a zero-volt branch between
        // two pins, so each branch is 1 mohm in voltage form.
        V(sense_lna) <+ rsense * I(sense_lna);
        V(sense_mixer) <+ rsense * I(sense_mixer);
        V(sense_lo) <+ rsense * I(sense_lo);
        V(sense_pa) <+ rsense * I(sense_pa);
        sensed_lna = -I(sense_lna);
        sensed_mixer = -I(sense_mixer);
        sensed_lo = -I(sense_lo);
        sensed_pa = -I(sense_pa);

        // Servo each base drive on its load's collector current, as the channel's replica loop does.
        // The servo integrates, so it is exact at DC, while an algebraic form would have to move the load's
        // base charge at once in a transient. cservo gives a time constant of about 60 ns at 1 mA, and
        // vstart lets a run start from a conducting load.
        drive_lna = V(servo_lna, vss) + vstart;
        drive_mixer = V(servo_mixer, vss) + vstart;
        drive_lo = V(servo_lo, vss) + vstart;
        drive_pa = V(servo_pa, vss) + vstart;
        I(servo_lna, vss) <+ enable * (sensed_lna - iload) + ((1 - enable) / rout + gservo) * drive_lna
                             + ddt(cservo * V(servo_lna, vss));
        I(servo_mixer, vss) <+ enable * (sensed_mixer - iload) + ((1 - enable) / rout + gservo) * drive_mixer
                               + ddt(cservo * V(servo_mixer, vss));
        I(servo_lo, vss) <+ enable * (sensed_lo - iload) + ((1 - enable) / rout + gservo) * drive_lo
                            + ddt(cservo * V(servo_lo, vss));
        I(servo_pa, vss) <+ enable * (sensed_pa - iload) + ((1 - enable) / rout + gservo) * drive_pa
                            + ddt(cservo * V(servo_pa, vss));

        // drive each base behind 200 ohm
        I(base_lna, vss) <+ (V(base_lna, vss) - drive_lna) / rout;
        I(base_mixer, vss) <+ (V(base_mixer, vss) - drive_mixer) / rout;
        I(base_lo, vss) <+ (V(base_lo, vss) - drive_lo) / rout;
        I(base_pa, vss) <+ (V(base_pa, vss) - drive_pa) / rout;
    end
endmodule
