// Calibration sequencer testbench
`timescale 1ns/1ps

module sar_cal_tb;

    localparam real PERIOD = 500.0;

    // Rising edges from rst_n release to the first wait clock
    localparam int RELEASE_CLOCKS = 3;
    localparam int WAIT_CLOCKS = 8;
    localparam int BIT_CLOCKS = 5;
    localparam int RUN_CLOCK = RELEASE_CLOCKS + WAIT_CLOCKS + 5 * BIT_CLOCKS;

    // Rising edges from a code change to enable, with margin
    localparam int CODE_LATENCY = 6;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       compare = 1'bx;
    logic [7:0] code = 8'd128;
    logic       recal = 1'bx;
    logic       trip = 1'bx;
    logic       pin_low = 1'b0;
    logic       disable_pin = 1'bx;
    logic [4:0] trim;
    logic       half;
    logic       cal;
    logic       zero;
    logic       strobe;
    logic [7:0] enable;
    logic       ready;
    logic       arm;
    logic       fault;

    int  failures = 0;
    int  checks = 0;
    real offset_lsb = 0.0;
    bit  latch_decision;

    bit         watch_enable = 0;
    logic [7:0] allowed_first;
    logic [7:0] allowed_second;
    int         mixed_samples = 0;

    sar_cal dut (
        .clk(clk),
        .rst_n(rst_n),
        .compare(compare),
        .code(code),
        .recal(recal),
        .trip(trip),
        .disable_pin(disable_pin),
        .trim(trim),
        .half(half),
        .cal(cal),
        .zero(zero),
        .strobe(strobe),
        .enable(enable),
        .ready(ready),
        .arm(arm),
        .fault(fault)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Transconductor and latch model, offset in trim LSB
    function automatic real residual(input logic [4:0] code_now, input logic half_now);
        real shift;
        shift = half_now ? 0.5 : 0.0;
        return offset_lsb - (real'(code_now) - 15.5 - shift);
    endfunction

    // Resolve the latch on the strobe edge, then pass it through the level shifter
    always @(posedge strobe) begin
        latch_decision = residual(trim, half) > 0.0;
        #20 compare = latch_decision;
    end

    // Set the trip latch while armed and the pin is low, clear it while disarmed
    always @(arm or pin_low) begin
        if (arm === 1'b0)
            trip <= #20 1'b0;
        else if (arm === 1'b1 && pin_low === 1'b1)
            trip <= #20 1'b1;
        else if (arm !== 1'b1)
            trip <= 1'bx;
    end

    // Leave the latch unknown from reset to the first strobe, so that an early read shows up as x
    always @(negedge rst_n) compare = 1'bx;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("  FAIL at %.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    function automatic bit outputs_known();
        return (^{trim, half, cal, zero, strobe, enable, ready, arm, fault}) !== 1'bx;
    endfunction

    function automatic string outputs_text();
        return $sformatf("trim=%0d half=%b cal=%b zero=%b strobe=%b enable=%0d ready=%b arm=%b fault=%b",
                         trim, half, cal, zero, strobe, enable, ready, arm, fault);
    endfunction

    function automatic bit outputs_are(input logic [4:0] trim_value, input logic half_value,
                                       input logic cal_value, input logic zero_value,
                                       input logic strobe_value, input logic [7:0] enable_value,
                                       input logic ready_value);
        return trim === trim_value && half === half_value && cal === cal_value &&
               zero === zero_value && strobe === strobe_value && enable === enable_value &&
               ready === ready_value;
    endfunction

    function automatic bit in_reset_state();
        return outputs_are(5'd16, 1'b0, 1'b0, 1'b1, 1'b0, 8'd0, 1'b0) && arm === 1'b0 && fault === 1'b0;
    endfunction

    function automatic int nearest_code(input real offset);
        real target;
        target = offset + 15.5;
        if (target <= 0.0)
            return 0;
        if (target >= 31.0)
            return 31;
        return int'($floor(target + 0.5));
    endfunction

    // Check enable against the allowed pair on every change
    always @(enable) begin
        if (watch_enable)
            check(enable === allowed_first || enable === allowed_second,
                  $sformatf("enable showed %0d during a step between %0d and %0d",
                            enable, allowed_first, allowed_second));
    end

    // Count mixed samples of the code bus, to show that the skew test reaches the hazard
    always @(posedge clk) begin
        #1;
        if (watch_enable && dut.code_sample !== allowed_first && dut.code_sample !== allowed_second)
            mixed_samples++;
    end

    // Assert reset away from a clock edge and check the reset state
    task automatic assert_reset();
        @(negedge clk);
        #37 rst_n = 1'b0;
        #1;
        check(outputs_known(), {"unknown output right after reset is asserted: ", outputs_text()});
        check(in_reset_state(), {"reset state not reached: ", outputs_text()});
        repeat (3) begin
            @(negedge clk);
            check(outputs_known(), {"unknown output while reset is held: ", outputs_text()});
            check(in_reset_state(), {"reset state not held: ", outputs_text()});
        end
    endtask

    // Follow the sequence clock by clock from the given edge after its start
    task automatic follow(input int first_edge, input real offset, input logic [7:0] code_value,
                          output int result);
        logic [4:0] decided;
        logic [4:0] trial;
        int         edge_count;
        int         expected;

        decided = 5'd0;
        trial = 5'd16;

        for (edge_count = first_edge; edge_count <= RUN_CLOCK + 2; edge_count++) begin
            int step;
            int bit_number;
            int slot;

            @(negedge clk);
            check(outputs_known(), $sformatf("unknown output %0d clocks after release: %s",
                                             edge_count, outputs_text()));

            if (edge_count < RELEASE_CLOCKS) begin
                check(in_reset_state(), $sformatf("left reset early at clock %0d: %s",
                                                  edge_count, outputs_text()));
            end else if (edge_count < RELEASE_CLOCKS + WAIT_CLOCKS) begin
                check(outputs_are(5'd16, 1'b0, 1'b1, 1'b1, 1'b0, 8'd0, 1'b0),
                      $sformatf("wrong wait state at clock %0d: %s", edge_count, outputs_text()));
            end else if (edge_count < RUN_CLOCK) begin
                step = edge_count - RELEASE_CLOCKS - WAIT_CLOCKS;
                bit_number = 4 - step / BIT_CLOCKS;
                slot = step % BIT_CLOCKS;
                trial = decided | (5'd1 << bit_number);
                check(outputs_are(trial, 1'b1, 1'b1, slot < 2, slot == 4, 8'd0, 1'b0),
                      $sformatf("wrong search state, bit %0d clock %0d: %s (trial %0d)",
                                bit_number, slot, outputs_text(), trial));
                if (slot == 4 && residual(trial, 1'b1) > 0.0)
                    decided = trial;
            end else begin
                check(outputs_are(decided, 1'b0, 1'b0, code_value == 8'd0, 1'b0, code_value, 1'b1),
                      $sformatf("wrong run state at clock %0d: %s (code %0d)",
                                edge_count, outputs_text(), code_value));
            end
        end

        expected = nearest_code(offset);
        result = trim;
        check(trim === 5'(expected), $sformatf("offset %+.2f LSB gave trim %0d, nearest is %0d",
                                               offset, trim, expected));
        $display("  offset %+6.2f LSB: trim %2d (nearest %2d), ready %0d clocks after release",
                 offset, trim, expected, RUN_CLOCK);
    endtask

    // Release reset and follow the whole sequence
    task automatic calibrate(input real offset, input logic [7:0] code_value, output int result);
        offset_lsb = offset;
        code = code_value;
        recal = 1'b0;
        disable_pin = 1'b0;
        assert_reset();

        @(negedge clk);
        #150 rst_n = 1'b1;
        follow(1, offset, code_value, result);
    endtask

    // Raise recal away from a clock edge for the given clocks, then follow the new sequence
    task automatic recalibrate(input real offset, input int high_clocks, output int result);
        int waited;

        offset_lsb = offset;
        @(negedge clk);
        #113 recal = 1'b1;
        waited = 0;
        fork
            begin
                repeat (high_clocks) @(negedge clk);
                #71 recal = 1'b0;
            end
        join_none

        // Drop ready within the synchroniser's two clocks and one more
        do begin
            @(negedge clk);
            waited++;
            check(outputs_known(), {"unknown output while recal is taken: ", outputs_text()});
        end while (ready === 1'b1 && waited < 4);
        check(ready === 1'b0 && in_reset_state(),
              $sformatf("recal not taken within %0d clocks: %s", waited, outputs_text()));
        follow(RELEASE_CLOCKS, offset, code, result);
        wait fork;
    endtask

    // Move the code bus with its bits spread around a clock edge
    task automatic skewed_step(input logic [7:0] from_code, input logic [7:0] to_code,
                               input int centre, input bit msb_first);
        int when [8];

        code = from_code;
        repeat (CODE_LATENCY) @(negedge clk);
        check(enable === from_code, $sformatf("enable %0d before the step, expected %0d",
                                              enable, from_code));

        for (int i = 0; i < 8; i++)
            when[i] = centre + (msb_first ? (7 - i) : i) - 4;

        allowed_first = from_code;
        allowed_second = to_code;
        watch_enable = 1;

        @(negedge clk);
        #(PERIOD / 2 - 10);
        for (int t = -10; t <= 10; t++) begin
            for (int i = 0; i < 8; i++)
                if (t == when[i])
                    code[i] = to_code[i];
            #1;
        end

        repeat (CODE_LATENCY) @(negedge clk);
        watch_enable = 0;
        check(enable === to_code, $sformatf("enable %0d after the step, expected %0d",
                                            enable, to_code));
        check(zero === (to_code == 8'd0), $sformatf("zero %b at code %0d", zero, to_code));
    endtask

    // Check run outputs at a steady code
    task automatic hold_code(input logic [7:0] code_value);
        code = code_value;
        repeat (CODE_LATENCY) @(negedge clk);
        check(enable === code_value && zero === (code_value == 8'd0) && cal === 1'b0 &&
              ready === 1'b1 && half === 1'b0,
              $sformatf("code %0d in run: %s", code_value, outputs_text()));
    endtask

    initial begin
        int result;
        int seed;
        real offset;

        $display("sar_cal testbench");

        // Reset from power-up with every flop unknown
        $display("reset from unknown state");
        #3;
        check(!outputs_known(), "outputs already known before any reset, so the reset test proves nothing");
        rst_n = 1'b0;
        #1;
        check(outputs_known(), {"unknown output after reset at power-up: ", outputs_text()});
        check(in_reset_state(), {"reset state not reached at power-up: ", outputs_text()});

        // Offsets on and around every code
        $display("offsets around every code");
        for (int c = 0; c < 32; c++) begin
            calibrate(real'(c) - 15.5, 8'd128, result);
            calibrate(real'(c) - 15.5 + 0.4, 8'd128, result);
            calibrate(real'(c) - 15.5 - 0.4, 8'd128, result);
            calibrate(real'(c) - 15.5 + 0.6, 8'd128, result);
            calibrate(real'(c) - 15.5 - 0.6, 8'd128, result);
        end

        // Round around code 16, which cancels +0.5 LSB
        $display("rounding around code 16");
        calibrate(0.9, 8'd128, result);
        check(result == 16, "offset +0.90 LSB must give code 16");
        calibrate(1.1, 8'd128, result);
        check(result == 17, "offset +1.10 LSB must give code 17");
        calibrate(0.1, 8'd128, result);
        check(result == 16, "offset +0.10 LSB must give code 16");
        calibrate(-0.1, 8'd128, result);
        check(result == 15, "offset -0.10 LSB must give code 15");

        // Offsets beyond the trim range
        $display("offsets beyond the trim range");
        calibrate(-100.0, 8'd128, result);
        calibrate(-17.0, 8'd128, result);
        calibrate(-16.2, 8'd128, result);
        calibrate(16.2, 8'd128, result);
        calibrate(17.0, 8'd128, result);
        calibrate(100.0, 8'd128, result);

        // Random offsets, ties excluded
        $display("random offsets");
        seed = 7;
        for (int n = 0; n < 40; n++) begin
            offset = $itor(($random(seed) & 32'h7fffffff) % 36000) / 1000.0 - 18.0;
            if (offset - $floor(offset) > 0.02 && $ceil(offset) - offset > 0.02)
                calibrate(offset, 8'd200, result);
        end

        // Code bus in run
        $display("code bus in run");
        calibrate(2.3, 8'd0, result);
        hold_code(8'd0);
        hold_code(8'd1);
        hold_code(8'd255);
        hold_code(8'd0);
        hold_code(8'd127);
        for (int centre = -5; centre <= 5; centre++) begin
            skewed_step(8'd127, 8'd128, centre, 1'b0);
            skewed_step(8'd128, 8'd127, centre, 1'b0);
            skewed_step(8'd127, 8'd128, centre, 1'b1);
            skewed_step(8'd128, 8'd127, centre, 1'b1);
        end
        $display("  skewed steps 127 to 128 caught %0d mixed samples", mixed_samples);
        check(mixed_samples > 0, "skew test never caught the bus mid-change");

        // Power-up at code 0, then a step to 128
        $display("power-up at code 0, then 128");
        calibrate(-3.7, 8'd0, result);
        allowed_first = 8'd0;
        allowed_second = 8'd128;
        watch_enable = 1;
        code = 8'd128;
        for (int n = 0; n < CODE_LATENCY; n++) begin
            @(negedge clk);
            check(zero === (enable == 8'd0), $sformatf("zero %b with enable %0d", zero, enable));
        end
        watch_enable = 0;
        check(enable === 8'd128 && zero === 1'b0 && cal === 1'b0,
              {"step from 0 to 128 not applied: ", outputs_text()});

        // Code changes during calibration
        $display("code changes during calibration");
        fork
            calibrate(5.2, 8'd77, result);
            begin
                repeat (12) begin
                    @(negedge clk);
                    #13 code = 8'($random(seed));
                end
                code = 8'd77;
            end
        join

        // Calibration again on request, at a new offset
        $display("calibration on request");
        calibrate(-2.2, 8'd128, result);
        recalibrate(6.3, 3, result);
        check(result == nearest_code(6.3), "recal must find the new offset's code");
        recalibrate(-11.6, 40, result);
        repeat (30) begin
            @(negedge clk);
            check(ready === 1'b1 && enable === 8'd128,
                  {"a held recal must calibrate once: ", outputs_text()});
        end

        // A request during calibration is not queued
        $display("recal during calibration");
        offset_lsb = 4.4;
        code = 8'd128;
        recal = 1'b0;
        assert_reset();
        @(negedge clk);
        #150 rst_n = 1'b1;
        repeat (14) @(negedge clk);
        #90 recal = 1'b1;
        repeat (3) @(negedge clk);
        #90 recal = 1'b0;
        repeat (RUN_CLOCK) @(negedge clk);
        repeat (20) begin
            @(negedge clk);
            check(ready === 1'b1 && trim === 5'(nearest_code(4.4)),
                  {"recal during calibration: ", outputs_text()});
        end

        // Reset in the middle of the search
        $display("reset during the search");
        code = 8'd128;
        @(negedge clk);
        #100 rst_n = 1'b1;
        repeat (20) @(negedge clk);
        #61 rst_n = 1'b0;
        #1;
        check(outputs_known() && in_reset_state(), {"reset during the search: ", outputs_text()});
        calibrate(-9.45, 8'd128, result);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // Stop a hung sequence
    initial begin
        #200ms;
        $display("testbench timed out");
        $display("failures = %0d", failures + 1);
        $finish(0);
    end

endmodule
