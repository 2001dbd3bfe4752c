// ----------------------------------------------------------------------------
// logic_tb.sv : self-checking testbench of the converter model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

    localparam real LSB     = 1.6 / 256.0;
    localparam real FAST_NS = 250.0;
    localparam real SLOW_NS = 2500.0;
    localparam int  MAXCONV = 80;

    // switch groups, msb first: TC TI FO SO VI AMP
    localparam logic [5:0] TRACK = 6'b100010;
    localparam logic [5:0] SAMP  = 6'b101100;
    localparam logic [5:0] HOLD  = 6'b011100;
    localparam logic [5:0] AMP   = 6'b011001;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic slow  = 1'b0;
    real  half_ns = FAST_NS;
    real  vin     = 0.0;

    always #(half_ns) clk = ~clk;

    // ------------------------------------------------------------------------
    // Converters: nominal, thresholds moved by +-60 mV, thresholds crossed
    // ------------------------------------------------------------------------

    logic [7:0] code_nominal, code_high, code_low, code_cross;
    logic       dvalid_nominal, dvalid_high, dvalid_low, dvalid_cross;
    logic [5:0] wa, wb, wa_high, wb_high, wa_low, wb_low, wa_cross, wb_cross;
    logic       wr, wr_high, wr_low, wr_cross;
    logic       slow_q, slow_q_high, slow_q_low, slow_q_cross;
    real        held_nominal, held_high, held_low, held_cross;

    aticyc_model nominal (
        .clk (clk), .rst_n (rst_n), .slow (slow), .vin (vin),
        .dout (code_nominal), .dvalid (dvalid_nominal),
        .wa (wa), .wb (wb), .wr (wr), .slow_q (slow_q), .held (held_nominal)
    );

    aticyc_model #(.CMP_HI_OFFSET_MV (60.0), .CMP_LO_OFFSET_MV (60.0), .SEED (2)) offset_high (
        .clk (clk), .rst_n (rst_n), .slow (slow), .vin (vin),
        .dout (code_high), .dvalid (dvalid_high),
        .wa (wa_high), .wb (wb_high), .wr (wr_high), .slow_q (slow_q_high), .held (held_high)
    );

    aticyc_model #(.CMP_HI_OFFSET_MV (-60.0), .CMP_LO_OFFSET_MV (-60.0), .SEED (3)) offset_low (
        .clk (clk), .rst_n (rst_n), .slow (slow), .vin (vin),
        .dout (code_low), .dvalid (dvalid_low),
        .wa (wa_low), .wb (wb_low), .wr (wr_low), .slow_q (slow_q_low), .held (held_low)
    );

    // Both comparators are high from -50 mV to +50 mV, where the digit must
    // read as 0, and the redundancy absorbs the thresholds at +-50 mV.
    aticyc_model #(.CMP_HI_OFFSET_MV (-250.0), .CMP_LO_OFFSET_MV (250.0), .SEED (4)) offset_cross (
        .clk (clk), .rst_n (rst_n), .slow (slow), .vin (vin),
        .dout (code_cross), .dvalid (dvalid_cross),
        .wa (wa_cross), .wb (wb_cross), .wr (wr_cross), .slow_q (slow_q_cross), .held (held_cross)
    );

    int both_high = 0;
    always @(negedge clk) if (offset_cross.cmp_hi && offset_cross.cmp_lo) both_high++;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;

    task automatic check(bit pass, string what);
        checks++;
        if (!pass) failures++;
        $display("check %3d  %-64s %s", checks, what, pass ? "pass" : "FAIL");
    endtask

    function automatic int worst(int first, int second);
        int size_first;
        int size_second;
        size_first  = first < 0 ? -first : first;
        size_second = second < 0 ? -second : second;
        return size_second > size_first ? second : first;
    endfunction

    function automatic int ideal_code(real level_lsb);
        int code;
        code = 128 + $rtoi($floor(level_lsb + 0.5));
        if (code > 255) code = 255;
        if (code < 1) code = 1;
        return code;
    endfunction

    // ------------------------------------------------------------------------
    // Schedule: level, code tolerance (-1: none) and mode switch per conversion
    // ------------------------------------------------------------------------

    string labels     [MAXCONV];
    real   levels     [MAXCONV];
    int    tolerances [MAXCONV];
    int    switch_to  [MAXCONV];
    bit    want_valid [MAXCONV];
    int    total = 0;

    task automatic add(string what, real level_lsb, int tolerance);
        labels[total]     = what;
        levels[total]     = level_lsb;
        tolerances[total] = tolerance;
        switch_to[total]  = -1;
        total++;
    endtask

    initial begin
        add("after reset",      0.0, -1);
        add("after reset",      0.0, -1);
        add("first valid",      0.0,  0);
        add("full scale +",   128.0,  0);
        add("full scale -",  -128.0,  0);
        for (int k = 0; k <= 14; k++)
            add("level", 17.0 * k - 120.0, 1);
        add("level",          127.0,  1);
        add("level",         -127.0,  1);
        add("level",            1.0,  1);
        add("level",           -1.0,  1);
        add("level",            0.4,  1);
        add("level",           -0.4,  1);
        add("over range +",   144.0,  0);
        add("after +144",       3.0,  0);
        add("over range -",  -144.0,  0);
        add("after -144",      -3.0,  0);

        add("to slow",         20.0, -1);
        switch_to[total - 1] = 1;
        add("slow, blank",    -20.0, -1);
        add("slow, blank",     20.0, -1);
        add("slow valid",      45.0,  0);
        add("slow",           -77.0,  1);
        add("slow",            11.0,  1);

        add("to fast",        -20.0, -1);
        switch_to[total - 1] = 0;
        add("fast, blank",     20.0, -1);
        add("fast, blank",    -20.0, -1);
        add("fast valid",     -45.0,  0);
        add("fast",            77.0,  1);
        add("fast",            -5.0,  1);

        for (int k = 0; k < total; k++)
            want_valid[k] = (k >= 2);
        for (int k = 0; k < total; k++)
            if (switch_to[k] >= 0)
                for (int j = k; j < k + 3 && j < total; j++)
                    want_valid[j] = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Cycle count: the first rising edge after reset starts cycle 7
    // ------------------------------------------------------------------------

    int cycle      = 6;
    int conversion = -1;
    int role_cycles    = 0;
    int role_errors    = 0;
    int reset_cycles   = 0;
    int reset_errors   = 0;
    int pulse_errors   = 0;

    function automatic logic [11:0] roles(int cycle_index);
        case (cycle_index)
            0:       return {HOLD,  TRACK};
            1:       return {AMP,   SAMP};
            2:       return {SAMP,  AMP};
            3:       return {AMP,   SAMP};
            4:       return {SAMP,  AMP};
            5:       return {AMP,   SAMP};
            6:       return {TRACK, AMP};
            default: return {TRACK, SAMP};
        endcase
    endfunction

    always @(posedge clk) if (rst_n) begin
        cycle = (cycle + 1) % 8;

        role_cycles++;
        if ({wa, wb} !== roles(cycle)) role_errors++;
        if (wr !== (cycle == 7)) reset_errors++;
        if (cycle == 7) begin
            reset_cycles++;
            if (wa !== TRACK || wb !== SAMP) reset_errors++;
        end

        if (cycle == 0) begin
            conversion++;

            // pair A has just sampled, so the next level can go on
            #1;
            if (conversion + 1 < total) vin = levels[conversion + 1] * LSB;
            if (conversion < total && switch_to[conversion] >= 0) begin
                slow    = switch_to[conversion];
                half_ns = slow ? SLOW_NS : FAST_NS;
            end
        end
    end

    // DVALID may only rise at the start of cycle 0
    always @(posedge clk) if (rst_n) begin
        #20;
        if (cycle != 0 && {dvalid_nominal, dvalid_high, dvalid_low, dvalid_cross} !== 4'b0000)
            pulse_errors++;
    end

    // ------------------------------------------------------------------------
    // Results: conversion k is out at the start of conversion k + 1
    // ------------------------------------------------------------------------

    // wait first, so that the cycle count above has moved on
    always @(posedge clk) if (rst_n) begin
        #20;
        if (cycle == 0 && conversion <= total)
            check_result(conversion - 1);
    end

    task automatic check_result(int done);
        int want;
        int error;

        if (done < 0) begin
            check({dvalid_nominal, dvalid_high, dvalid_low, dvalid_cross} === 4'b0000,
                  $sformatf("reset cycle 7      DVALID %b, want 0", dvalid_nominal));
            return;
        end

        if (!want_valid[done]) begin
            check({dvalid_nominal, dvalid_high, dvalid_low, dvalid_cross} === 4'b0000,
                  $sformatf("conv %2d %-14s DVALID %b, want 0 (code %0d)",
                            done, labels[done], dvalid_nominal, code_nominal));
        end else begin
            want  = ideal_code(levels[done]);
            error = int'(code_nominal) - want;
            check(dvalid_nominal === 1'b1 && error <= tolerances[done] && error >= -tolerances[done],
                  $sformatf("conv %2d %-14s %+7.1f LSB  code %3d want %3d  error %+0d  DVALID %b",
                            done, labels[done], levels[done], code_nominal, want, error, dvalid_nominal));
            if (tolerances[done] > 0) begin
                error = worst(worst(int'(code_high) - want, int'(code_low) - want),
                              int'(code_cross) - want);
                check({dvalid_high, dvalid_low, dvalid_cross} === 3'b111 && error <= 1 && error >= -1,
                      $sformatf("conv %2d offsets +60/-60/crossed codes %3d %3d %3d  worst %+0d",
                                done, code_high, code_low, code_cross, error));
            end
        end

        // the mode must move at the end of the conversion that saw SLOW change
        if (switch_to[done] >= 0)
            check(slow_q === switch_to[done][0],
                  $sformatf("conv %2d SLOW_Q %b at its end, want %0d", done, slow_q, switch_to[done]));
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        #5   rst_n = 1'b0;
        #195 rst_n = 1'b1;

        wait (conversion == total + 1);
        #100;

        check(role_errors == 0 && role_cycles > 8 * total,
              $sformatf("pair roles in %0d cycles, %0d wrong", role_cycles, role_errors));
        check(reset_errors == 0 && reset_cycles >= total,
              $sformatf("WR, A TRACK, B SAMP in cycle 7 only, %0d cycles 7, %0d wrong",
                        reset_cycles, reset_errors));
        check(pulse_errors == 0,
              $sformatf("DVALID outside the first cycle of a conversion, %0d", pulse_errors));
        check(nominal.stage.role_errors == 0,
              $sformatf("stage cycles with no valid loop configuration, %0d",
                        nominal.stage.role_errors));
        check(both_high > 0,
              $sformatf("digits read with both comparators high, %0d", both_high));

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // a run that stalls must not print figures
    initial begin
        #2ms;
        $display("logic_tb: time-out");
        $fatal(1);
    end

endmodule
