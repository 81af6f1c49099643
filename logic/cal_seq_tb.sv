`timescale 1ns / 1ps

module cal_seq_tb;

    localparam real PERIOD = 125.0;
    localparam real COMPARATOR_DELAY = 30.0;
    localparam real STEP = 2.0;

    logic       clk = 1'b0;
    logic       en;
    logic       bias_ok;
    logic       cmp1;
    logic       cmp2;
    logic       cal;
    logic [4:0] trim1;
    logic [4:0] trim2;
    logic       run;
    logic       ready;

    real offset1 = 0.0;
    real offset2 = 0.0;
    int passed = 0;
    int failed = 0;
    int unknowns = 0;
    bit watch_unknowns = 1'b0;

    cal_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // comparator models
    // in run the trimmed levels sit at odd millivolts; during cal every trial is
    // shifted by half a step, and a comparator reads 1 when its input is too positive
    function automatic real residual(input real offset, input logic [4:0] code);
        return offset + STEP * code - 31.0;
    endfunction

    always @(cal, trim1, offset1)
        cmp1 <= #(COMPARATOR_DELAY) cal && (residual(offset1, trim1) - STEP / 2.0 > 0.0);
    always @(cal, trim2, offset2)
        cmp2 <= #(COMPARATOR_DELAY) cal && (residual(offset2, trim2) - STEP / 2.0 > 0.0);

    always @(cal, trim1, trim2, run, ready)
        if (watch_unknowns && unknown_output()) begin
            unknowns++;
            $display("unknown output at %0t: cal %b trim1 %b trim2 %b run %b ready %b",
                     $time, cal, trim1, trim2, run, ready);
        end

    // $isunknown of a concatenation is unreliable in Icarus 13
    function automatic bit unknown_output();
        return (^{cal, trim1, trim2, run, ready}) === 1'bx;
    endfunction

    task automatic check(input bit condition, input string what);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    task automatic check_reset_state(input string when);
        check(!unknown_output(), {"no unknown output ", when});
        check(cal === 1'b0 && run === 1'b0 && ready === 1'b0, {"cal, run, ready low ", when});
        check(trim1 === 5'b10000 && trim2 === 5'b10000, {"trim codes at midscale ", when});
    endtask

    function automatic int expected_code(real offset);
        int code;
        code = 31;
        while (code > 0 && residual(offset, code) > STEP / 2.0)
            code--;
        return code;
    endfunction

    // enable at an arbitrary phase, return periods from bias_ok to run
    task automatic calibrate(input real first_offset, input real second_offset,
                             input int bias_delay, input real phase, output int periods);
        offset1 = first_offset;
        offset2 = second_offset;
        bias_ok = 1'b0;
        en = 1'b0;
        repeat (3) @(posedge clk);
        #(phase);
        if (bias_delay < 0) begin
            bias_ok = 1'b1;
            #(PERIOD * 3.3);
            en = 1'b1;
        end else begin
            en = 1'b1;
            repeat (bias_delay) begin
                @(posedge clk);
                check(cal === 1'b0 && run === 1'b0 && trim1 === 5'b10000,
                      "search waits for bias_ok");
            end
            #(phase);
            bias_ok = 1'b1;
        end
        wait_for_run(periods);
    endtask

    // periods from the call to run
    task automatic wait_for_run(output int periods);
        periods = 0;
        while (run !== 1'b1 && periods < 100) begin
            @(posedge clk);
            #1;
            periods++;
        end
        check(run === 1'b1 && ready === 1'b1, "run and ready asserted");
        check(cal === 1'b0, "cal released with run");
    endtask

    // bias_ok rises at a phase after the next clock edge, en stays high
    task automatic calibrate_on_bias(input real first_offset, input real second_offset,
                                     input real phase, output int periods);
        offset1 = first_offset;
        offset2 = second_offset;
        @(posedge clk);
        #(phase);
        bias_ok = 1'b1;
        wait_for_run(periods);
        check(periods >= 23 && periods <= 26, $sformatf("duration %0d periods from bias_ok", periods));
        check_codes(first_offset, second_offset);
    endtask

    task automatic check_codes(input real first_offset, input real second_offset);
        real residual1;
        real residual2;
        residual1 = residual(first_offset, trim1);
        residual2 = residual(second_offset, trim2);
        check(trim1 == expected_code(first_offset),
              $sformatf("trim1 %0d for offset %.2f mV, expected %0d",
                        trim1, first_offset, expected_code(first_offset)));
        check(trim2 == expected_code(second_offset),
              $sformatf("trim2 %0d for offset %.2f mV, expected %0d",
                        trim2, second_offset, expected_code(second_offset)));
        if (first_offset >= -31.0 && first_offset <= 31.0)
            check(residual1 <= STEP / 2.0 && residual1 > -STEP / 2.0,
                  $sformatf("residual1 %.2f mV within half a step", residual1));
        if (second_offset >= -31.0 && second_offset <= 31.0)
            check(residual2 <= STEP / 2.0 && residual2 > -STEP / 2.0,
                  $sformatf("residual2 %.2f mV within half a step", residual2));
    endtask

    // the even offsets sit on a midpoint between two levels, and their neighbours
    // 0.05 mV away must land on either side of it
    real offsets[] = '{-31.0, -30.4, -17.0, -9.9, -2.05, -2.0, -1.95, -1.0, -0.3, -0.05,
                       0.0, 0.05, 0.7, 1.0, 1.95, 2.05, 4.2, 12.0, 23.5, 30.0, 31.0};

    initial begin
        int periods;
        int last;
        logic [4:0] held1;
        logic [4:0] held2;

        // en high and bias_ok low from the start, no en edge
        $timeformat(-9, 1, " ns", 10);
        en = 1'b1;
        bias_ok = 1'b0;
        #5;
        check_reset_state("before the first clock edge, en high from the start");
        watch_unknowns = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        check_reset_state("with en high and bias_ok low");
        calibrate_on_bias(5.0, -5.0, 23.0, periods);
        $display("bias_ok with en held high: run %0d periods after bias_ok", periods);

        // bias_ok falls in run for less than a period
        offset1 = -20.0;
        offset2 = 20.0;
        repeat (10) @(posedge clk);
        #30;
        bias_ok = 1'b0;
        #1;
        check_reset_state("right after bias_ok falls in run");
        #40;
        check_reset_state("with bias_ok low in run, no clock edge");
        calibrate_on_bias(-20.0, 20.0, 3.0, periods);

        // bias_ok falls in run for several periods
        bias_ok = 1'b0;
        #1;
        check_reset_state("right after bias_ok falls in run");
        repeat (3) @(posedge clk);
        #1;
        check_reset_state("with bias_ok low after run");
        calibrate_on_bias(9.9, -9.9, 50.0, periods);

        // bias_ok falls in the middle of a search
        bias_ok = 1'b0;
        offset1 = 23.5;
        offset2 = -23.5;
        @(posedge clk);
        #15;
        bias_ok = 1'b1;
        repeat (14) @(posedge clk);
        #1;
        check(cal === 1'b1, "search under way");
        #40;
        bias_ok = 1'b0;
        #1;
        check_reset_state("right after bias_ok falls mid-search");
        repeat (3) @(posedge clk);
        #1;
        check_reset_state("with bias_ok low after a search");
        calibrate_on_bias(-4.2, 4.2, 90.0, periods);

        // en low with bias_ok high
        en = 1'b0;
        #1;
        check_reset_state("right after en falls");
        repeat (4) @(posedge clk);
        #1;
        check_reset_state("with en low");

        // enable long before bias_ok
        calibrate(5.0, -5.0, 200, 17.0, periods);
        $display("bias_ok after en: run %0d periods after bias_ok", periods);
        check(periods >= 23 && periods <= 26, $sformatf("duration %0d periods", periods));
        check_codes(5.0, -5.0);

        // run and ready hold, codes frozen
        held1 = trim1;
        held2 = trim2;
        offset1 = -20.0;
        offset2 = 20.0;
        repeat (50) @(posedge clk);
        #1;
        check(run === 1'b1 && ready === 1'b1 && cal === 1'b0, "run and ready stay high");
        check(trim1 === held1 && trim2 === held2, "codes frozen after calibration");

        // en low resets at once, without a clock edge
        @(negedge clk);
        #20;
        en = 1'b0;
        #1;
        check_reset_state("right after en falls");

        // bias_ok before en
        calibrate(-12.0, 12.0, -1, 40.0, periods);
        $display("bias_ok before en: run %0d periods after en", periods);
        check(periods >= 25 && periods <= 28, $sformatf("duration %0d periods from en", periods));
        check_codes(-12.0, 12.0);

        // offsets in both signs, extremes included
        last = offsets.size() - 1;
        for (int i = 0; i <= last; i++) begin
            calibrate(offsets[i], offsets[last - i], 3 + i, 11.0 * i, periods);
            check(periods >= 23 && periods <= 26, $sformatf("duration %0d periods", periods));
            check_codes(offsets[i], offsets[last - i]);
        end

        // beyond the range the code saturates
        calibrate(-40.0, 40.0, 5, 3.0, periods);
        check(trim1 == 5'd31 && trim2 == 5'd0, "codes saturate outside the range");

        // en dropped in the middle of a search
        offset1 = 3.0;
        offset2 = -3.0;
        en = 1'b0;
        repeat (2) @(posedge clk);
        #30;
        en = 1'b1;
        repeat (14) @(posedge clk);
        #1;
        check(cal === 1'b1, "search under way");
        en = 1'b0;
        #1;
        check_reset_state("after en falls mid-search");
        #(PERIOD * 2.5);
        calibrate(3.0, -3.0, 0, 60.0, periods);
        check_codes(3.0, -3.0);

        check(unknowns == 0, $sformatf("%0d unknown outputs after reset", unknowns));
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "cal_seq testbench failed");
        $finish;
    end

    initial begin
        #(PERIOD * 20000);
        $fatal(1, "cal_seq testbench timed out");
    end

endmodule
