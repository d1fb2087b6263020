// zinshm model testbench

`timescale 1ps / 1fs

module tb_zinshm;

    localparam real PI = 3.14159265358979;
    localparam real SOURCE = 50.0;
    localparam real IF_LOAD = 100.0;
    localparam real TOLERANCE_DB = 0.02;

    real rf_amplitude, rf_frequency, lo_amplitude, lo_frequency;
    real if_p, if_n, lo2_dbm;
    logic ready;
    real gain_db, center, slope_db, curve_db, pole, compression, lo2_db;
    real measured, quiet_db, driven_db, expected, ip1db_dbm;
    integer failures = 0;
    real if_points[4] = '{59e9, 60e9, 65e9, 68e9};
    real drive_points[3] = '{-40.0, -20.0, -14.0};

    zinshm dut (
        .rf_amplitude(rf_amplitude), .rf_frequency(rf_frequency),
        .lo_amplitude(lo_amplitude), .lo_frequency(lo_frequency),
        .if_p(if_p), .if_n(if_n), .lo2_dbm(lo2_dbm), .ready(ready)
    );

    function automatic real given(input string name);
        real value;
        if (!$value$plusargs({"zinshm_", name, "=%f"}, value))
            $fatal(1, "tb_zinshm: no +zinshm_%s given", name);
        return value;
    endfunction

    function automatic real amplitude_of(input real dbm);
        return $sqrt(8.0 * SOURCE * 1e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    // cg = g(frf) + 20 log(1 - c P) - 10 log(1 + (fif / fp)^2), P in mW
    function automatic real equation_db(input real frf, input real flo, input real prf);
        real offset, f_if;
        offset = (frf - center) / 1e9;
        f_if = frf - 2.0 * flo;
        return gain_db + slope_db * offset + curve_db * offset * offset
               + 20.0 * $log10(1.0 - compression * 10.0 ** (prf / 10.0))
               - 10.0 * $log10(1.0 + (f_if / pole) ** 2);
    endfunction

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL: %s", message);
    endtask

    // drive a tone, settle 1 ns, then read the IF over 2 ns of whole periods
    task automatic conversion_gain(input real frf, input real flo, input real prf, output real gain);
        real f_if, t, v, in_phase, quadrature, amplitude;
        integer index;
        rf_frequency = frf;
        lo_frequency = flo;
        rf_amplitude = amplitude_of(prf);
        lo_amplitude = amplitude_of(5.0);
        f_if = frf - 2.0 * flo;
        #1000;
        in_phase = 0.0;
        quadrature = 0.0;
        for (index = 0; index < 400; index = index + 1) begin
            #5;
            t = $realtime * 1e-12;
            v = if_p - if_n;
            if (v != v || if_p != -if_n) fail($sformatf("if_p %g and if_n %g at %0t ps", if_p, if_n, $time));
            in_phase = in_phase + v * $cos(2.0 * PI * f_if * t);
            quadrature = quadrature + v * $sin(2.0 * PI * f_if * t);
        end
        amplitude = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / 400.0;
        gain = 10.0 * $log10(amplitude ** 2 / (2.0 * IF_LOAD) / (1e-3 * 10.0 ** (prf / 10.0)));
    endtask

    task automatic check_gain(input real frf, input real flo, input real prf);
        conversion_gain(frf, flo, prf, measured);
        expected = equation_db(frf, flo, prf);
        $display("tb_zinshm: RF %5.2f GHz LO %5.2f GHz %6.1f dBm: %8.4f dB, equation %8.4f dB",
                 frf / 1e9, flo / 1e9, prf, measured, expected);
        if (measured - expected > TOLERANCE_DB || expected - measured > TOLERANCE_DB)
            fail($sformatf("gain at RF %g GHz is %g dB, the equation gives %g dB", frf / 1e9, measured, expected));
    endtask

    initial begin
        real frf;
        gain_db = given("gain_db");
        center = given("center");
        slope_db = given("slope_db");
        curve_db = given("curve_db");
        pole = given("pole");
        compression = given("compression");
        lo2_db = given("lo2_db");
        rf_amplitude = 0.0;
        rf_frequency = 60e9;
        lo_amplitude = 0.0;
        lo_frequency = 29e9;

        // outputs known once the parameters are read
        #10;
        if (ready !== 1'b1) fail($sformatf("ready is %b", ready));
        if (if_p != 0.0 || if_n != 0.0) fail("IF present with no RF and no LO");

        // gain across the RF band, IF 2 GHz
        $display("tb_zinshm: gain against RF frequency");
        for (frf = 57e9; frf < 66.5e9; frf = frf + 1.5e9)
            check_gain(frf, (frf - 2e9) / 2.0, -30.0);

        // IF pole with the LO held at 29 GHz
        $display("tb_zinshm: IF response");
        foreach (if_points[index]) check_gain(if_points[index], 29e9, -30.0);

        // third-order term at rising drive
        $display("tb_zinshm: compression");
        foreach (drive_points[index]) check_gain(60e9, 29e9, drive_points[index]);
        if (compression > 0.0) begin
            ip1db_dbm = 10.0 * $log10(0.108749 / compression);
            conversion_gain(60e9, 29e9, -40.0, quiet_db);
            conversion_gain(60e9, 29e9, ip1db_dbm, driven_db);
            $display("tb_zinshm: gain falls %.4f dB from -40 dBm to %.2f dBm", quiet_db - driven_db, ip1db_dbm);
            if (quiet_db - driven_db < 1.0 - TOLERANCE_DB || quiet_db - driven_db > 1.0 + TOLERANCE_DB)
                fail($sformatf("gain falls %g dB at the 1 dB point", quiet_db - driven_db));
            conversion_gain(60e9, 29e9, ip1db_dbm + 5.0, quiet_db);
            conversion_gain(60e9, 29e9, ip1db_dbm + 8.0, driven_db);
            if (driven_db + ip1db_dbm + 8.0 < quiet_db + ip1db_dbm + 5.0 - 1e-6)
                fail("IF power falls as the RF rises above compression");
        end

        // 2fLO level at the RF port
        lo_amplitude = amplitude_of(5.0);
        #10;
        $display("tb_zinshm: 2LO at the RF port %.4f dBm with the LO at +5 dBm", lo2_dbm);
        if (lo2_dbm != lo2_dbm || lo2_dbm - (5.0 + lo2_db) > 1e-6 || (5.0 + lo2_db) - lo2_dbm > 1e-6)
            fail($sformatf("2LO level %g dBm, the equation gives %g dBm", lo2_dbm, 5.0 + lo2_db));

        // no conversion without the LO
        lo_amplitude = 0.0;
        rf_amplitude = amplitude_of(-30.0);
        #2000;
        if (if_p - if_n > 1e-12 || if_n - if_p > 1e-12) fail($sformatf("IF %g V with the LO off", if_p - if_n));

        // the figure for the model bench
        conversion_gain(60e9, 29e9, -30.0, measured);
        $display("cg_60_db = %.4f", measured);

        if (ready !== 1'b1) fail($sformatf("ready is %b at the end", ready));
        if (failures > 0) $fatal(1, "tb_zinshm: %0d failures", failures);
        $display("tb_zinshm: all checks passed");
        $finish;
    end

endmodule
