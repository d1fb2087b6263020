// zinshm real-number model

`timescale 1ps / 1fs

module zinshm (
    input  real  rf_amplitude,    // open-circuit peak volts behind 50 ohm
    input  real  rf_frequency,    // Hz
    input  real  lo_amplitude,    // open-circuit peak volts behind 50 ohm
    input  real  lo_frequency,    // Hz
    output real  if_p,            // volts across 50 ohm to ground
    output real  if_n,
    output real  lo2_dbm,         // differential 2fLO power out of the RF port
    output logic ready
);

    localparam real PI = 3.14159265358979;
    localparam real STEP = 5e-12;
    localparam real SOURCE = 50.0;
    localparam real IF_LOAD = 100.0;

    // fitted at the same corner by the model bench
    real gain_db;          // conversion gain at center, with the IF pole taken out
    real center;           // Hz
    real slope_db;         // per GHz
    real curve_db;         // per GHz squared
    real pole;             // IF pole, Hz
    real compression;      // third-order term, per mW of available RF power
    real lo2_db;           // 2fLO level at the RF port over the available LO power

    real phase;

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({"zinshm_", name, "=%f"}, value))
            $fatal(1, "zinshm: no +zinshm_%s given", name);
        return value;
    endfunction

    function automatic real available_dbm(input real amplitude);
        return 10.0 * $log10(amplitude * amplitude / (8.0 * SOURCE) / 1e-3);
    endfunction

    // cg(frf) = g0 + g1 d + g2 d^2, d in GHz from center
    function automatic real rf_gain_db(input real frequency);
        real offset;
        offset = (frequency - center) / 1e9;
        return gain_db + slope_db * offset + curve_db * offset * offset;
    endfunction

    // a = A (1 - c P), P = A^2 / 8R in mW, held at its peak above P = 1 / 3c
    // A negative c gives expansion. The 1 dB point is 0.108749 / c mW.
    function automatic real compressed(input real amplitude);
        real power;
        power = amplitude * amplitude / (8.0 * SOURCE) / 1e-3;
        if (compression > 0.0 && power > 1.0 / (3.0 * compression)) begin
            power = 1.0 / (3.0 * compression);
            amplitude = $sqrt(power * 1e-3 * 8.0 * SOURCE);
        end
        return amplitude * (1.0 - compression * power);
    endfunction

    // read the parameters
    initial begin
        ready = 1'bx;
        gain_db = required("gain_db");
        center = required("center");
        slope_db = required("slope_db");
        curve_db = required("curve_db");
        pole = required("pole");
        compression = required("compression");
        lo2_db = required("lo2_db");
        if (pole <= 0.0) $fatal(1, "zinshm: pole %g Hz is not positive", pole);
        phase = 0.0;
        ready = 1'b1;
    end

    // IF: P_if = P_rf 10^(cg/10) across 100 ohm, through H = 1 / (1 + j fif / fp)
    always #5 begin
        real f_if, power, magnitude;
        f_if = rf_frequency - 2.0 * lo_frequency;
        power = compressed(rf_amplitude) ** 2 / (8.0 * SOURCE) * 10.0 ** (rf_gain_db(rf_frequency) / 10.0);
        magnitude = (lo_amplitude > 0.0) ? $sqrt(2.0 * IF_LOAD * power) : 0.0;
        magnitude = magnitude / $sqrt(1.0 + (f_if / pole) ** 2);
        if_p = 0.5 * magnitude * $cos(phase - $atan(f_if / pole));
        if_n = -if_p;
        phase = phase + 2.0 * PI * f_if * STEP;
        phase = phase - 2.0 * PI * $floor(phase / (2.0 * PI));

        // 2fLO at the RF port follows the LO power
        lo2_dbm = (lo_amplitude > 0.0) ? available_dbm(lo_amplitude) + lo2_db : -200.0;
    end

endmodule
