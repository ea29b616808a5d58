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

    // Protection timing in clocks
    localparam int TRIPS_TO_FAULT = 4;
    localparam int CLEAR_CLOCKS = 64;
    localparam int HOLD_CLOCKS = 16;
    localparam int ARM_CLOCKS = 4;

    // Rising edges from the latch setting to the shut, two through the synchroniser and one in the state machine
    localparam int TRIP_LATENCY = 3;

    // 100 us
    localparam int FAULT_LIMIT_CLOCKS = 200;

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

    bit  headroom_short = 0;
    real on_time = 0.0;
    int  clocks = 0;
    int  latch_sets = 0;
    int  fault_clock = 0;
    int  turn_ons = 0;
    bit  shown = 0;
    int  arm_high_clocks = 0;
    bit  shown_before;
    bit  arm_before;
    bit  shut_before;
    bit  trip_sync_before;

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

    function automatic bit output_shown();
        return zero === 1'b0 && (|enable) === 1'b1;
    endfunction

    // Count clocks, latch sets and turn-ons of the code path
    always @(posedge clk) clocks++;

    always @(trip) begin
        if (trip === 1'b1)
            latch_sets++;
    end

    always @(posedge fault) fault_clock = clocks;

    always @(zero or enable) begin
        if (output_shown() && !shown)
            turn_ons++;
        shown = output_shown();
    end

    // Sag the pin after 1 us of output current when the headroom is short, and recover it when the current stops
    initial forever begin
        wait (headroom_short);
        #10;
        if (output_shown() && trip !== 1'b1 && disable_pin !== 1'b1) begin
            on_time += 10.0;
            if (on_time > 1000.0)
                pin_low = 1'b1;
        end else begin
            on_time = 0.0;
            pin_low = 1'b0;
        end
    end

    // Check the order of shut and arm on every clock
    always @(posedge clk) begin
        shown_before = output_shown();
        arm_before = arm === 1'b1;
        shut_before = dut.shut === 1'b1;
        trip_sync_before = dut.trip_sync === 1'b1;
        arm_high_clocks = arm_before ? arm_high_clocks + 1 : 0;
        #1;

        if (fault === 1'b1)
            check(enable === 8'd0, {"output enabled during a fault: ", outputs_text()});

        // Disarm only after the code path already shows code 0, because the latch is what holds the output off
        if (arm_before && arm === 1'b0 && dut.shut === 1'b1)
            check(!shown_before, {"arm fell on the clock that shut the output: ", outputs_text()});

        // Restart only after 3 armed clocks and with no trip pending
        if (shut_before && dut.shut === 1'b0 && arm === 1'b1)
            check(arm_high_clocks >= 3 && !trip_sync_before,
                  $sformatf("restart after %0d armed clocks, trip_sync %b", arm_high_clocks,
                            trip_sync_before));
    end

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

    // Wait until the output shows the code with the latch armed
    task automatic await_watch(input logic [7:0] code_value);
        repeat (CODE_LATENCY) @(negedge clk);
        check(arm === 1'b1 && fault === 1'b0 && zero === (code_value == 8'd0) && enable === code_value,
              {"output not on and armed: ", outputs_text()});
    endtask

    // Wait at most the given clocks for fault to reach the given level
    task automatic await_fault(input logic level, input int limit);
        for (int n = 0; n < limit; n++) begin
            @(posedge clk);
            #1;
            if (fault === level)
                break;
        end
    endtask

    // Drop the pin for a while and return the clocks from the latch setting to the code's return
    task automatic dropout(input real length, input logic [7:0] code_value, output int back);
        int sets;
        int start;
        bit went_off;

        sets = latch_sets;
        @(negedge clk);
        #100 pin_low = 1'b1;
        fork
            #(length) pin_low = 1'b0;
        join_none
        wait (trip === 1'b1);
        start = clocks;

        back = -1;
        went_off = 0;
        for (int n = 1; n <= 2 * (HOLD_CLOCKS + ARM_CLOCKS); n++) begin
            @(posedge clk);
            #1;
            if (zero === 1'b1 && enable === 8'd0)
                went_off = 1;
            if (went_off && zero === 1'b0 && enable === code_value) begin
                back = clocks - start;
                break;
            end
        end
        wait fork;

        check(went_off, "the trip did not shut the output");
        check(back > 0 && back <= TRIP_LATENCY + HOLD_CLOCKS + ARM_CLOCKS + 1,
              $sformatf("output back %0d clocks after the trip", back));
        check(latch_sets - sets == 1, $sformatf("%0d trips for one dropout", latch_sets - sets));
        check(fault === 1'b0 && arm === 1'b1, {"after a dropout: ", outputs_text()});
    endtask

    // Hold the pin low, as with an open laser, and return the clocks from the first trip to the fault
    task automatic open_laser(output int delay);
        int ons;

        @(negedge clk);
        #100 pin_low = 1'b1;
        wait (trip === 1'b1);
        ons = turn_ons;
        delay = clocks;
        await_fault(1'b1, FAULT_LIMIT_CLOCKS);
        delay = fault_clock - delay;
        check(fault === 1'b1, "no fault within 100 us of the first trip with the pin held low");
        check(turn_ons == ons, $sformatf("output restarted %0d times with the pin held low",
                                         turn_ons - ons));
    endtask

    // Hold disable high for the given time, checking that a fault is kept meanwhile
    task automatic pulse_disable(input real length);
        bit held;

        held = fault === 1'b1;
        @(negedge clk);
        #77 disable_pin = 1'b1;
        fork
            #(length) disable_pin = 1'b0;
        join_none
        repeat (int'(length / PERIOD) - 1) begin
            @(negedge clk);
            if (held)
                check(fault === 1'b1 && zero === 1'b1 && enable === 8'd0 && arm === 1'b0,
                      {"fault not held while disable is high: ", outputs_text()});
        end
        wait fork;
    endtask

    task automatic dropout_case();
        int result;
        int back;
        int cleared;

        $display("5 us dropout at code 255");
        calibrate(4.1, 8'd255, result);
        await_watch(8'd255);
        dropout(5000.0, 8'd255, back);
        check(dut.trips === 3'd1, $sformatf("trip count %0d after one dropout", dut.trips));
        $display("  one trip, output back %0d clocks after the latch set", back);

        cleared = 0;
        while (dut.trips !== 3'd0 && cleared < 2 * CLEAR_CLOCKS) begin
            @(posedge clk);
            #1;
            cleared++;
        end
        check(cleared == CLEAR_CLOCKS, $sformatf("trip count cleared %0d clocks after the restart",
                                                 cleared));
        $display("  trip count cleared %0d clocks after the restart", cleared);

        for (int n = 0; n < TRIPS_TO_FAULT; n++) begin
            repeat (CLEAR_CLOCKS + 4) @(negedge clk);
            dropout(5000.0, 8'd255, back);
        end
        repeat (CLEAR_CLOCKS + 4) @(negedge clk);
        check(fault === 1'b0 && zero === 1'b0 && enable === 8'd255,
              {"spaced dropouts raised a fault: ", outputs_text()});
        $display("  %0d more dropouts %0d clocks apart, no fault", TRIPS_TO_FAULT, CLEAR_CLOCKS + 4);
    endtask

    task automatic open_laser_case();
        int result;
        int delay;
        int sets;
        int seed;

        $display("open laser at code 200");
        calibrate(-6.8, 8'd200, result);
        await_watch(8'd200);
        sets = latch_sets;
        open_laser(delay);
        check(latch_sets - sets == TRIPS_TO_FAULT,
              $sformatf("%0d trips before the fault", latch_sets - sets));
        $display("  fault %0d clocks after the first trip, after %0d trips, no restart",
                 delay, latch_sets - sets);

        // Move the pin at random during the fault
        seed = 11;
        for (int n = 0; n < FAULT_LIMIT_CLOCKS + 20; n++) begin
            @(negedge clk);
            check(fault === 1'b1 && zero === 1'b1 && enable === 8'd0 && arm === 1'b0 && ready === 1'b1,
                  {"fault not held: ", outputs_text()});
            #($random(seed) & 255) pin_low = $random(seed);
        end
        pin_low = 1'b0;
        $display("  output held off for %0d clocks of fault while the pin moved", FAULT_LIMIT_CLOCKS + 20);
    endtask

    task automatic headroom_case();
        int result;
        int ons;
        int sets;
        int first;
        int restarts;

        $display("short headroom at code 255");
        calibrate(0.3, 8'd255, result);
        await_watch(8'd255);
        sets = latch_sets;
        headroom_short = 1;
        wait (trip === 1'b1);
        first = clocks;
        ons = turn_ons;
        restarts = 0;
        for (int n = 0; n < 2 * FAULT_LIMIT_CLOCKS && fault !== 1'b1; n++) begin
            @(posedge clk);
            #1;
            if (turn_ons - ons > restarts) begin
                restarts = turn_ons - ons;
                $display("  restart %0d, %0d clocks after the first trip", restarts, clocks - first);
            end
        end
        headroom_short = 0;
        #20 pin_low = 1'b0;

        check(fault === 1'b1, "no fault with short headroom");
        check(restarts == TRIPS_TO_FAULT - 1, $sformatf("%0d restarts before the fault", restarts));
        check(latch_sets - sets == TRIPS_TO_FAULT, $sformatf("%0d trips before the fault", latch_sets - sets));
        $display("  fault %0d clocks after the first trip, after %0d restarts", fault_clock - first, restarts);

        repeat (FAULT_LIMIT_CLOCKS) @(negedge clk);
        check(fault === 1'b1 && turn_ons - ons == restarts, {"fault not kept: ", outputs_text()});
    endtask

    task automatic reset_protocol_case();
        int result;
        int delay;
        int released;

        $display("reset protocol");
        calibrate(2.6, 8'd180, result);
        await_watch(8'd180);
        open_laser(delay);

        // Clear the fault with the pin back in compliance
        pin_low = 1'b0;
        pulse_disable(10000.0);
        released = clocks;
        await_fault(1'b0, 10);
        check(fault === 1'b0, "10 us disable pulse did not clear the fault");
        $display("  10 us disable cleared the fault %0d clocks after release", clocks - released);
        for (int n = 0; n < 10 && !(output_shown() && arm === 1'b1); n++) begin
            @(posedge clk);
            #1;
        end
        check(enable === 8'd180 && zero === 1'b0 && arm === 1'b1,
              {"output not back after the fault cleared: ", outputs_text()});
        $display("  code back %0d clocks after release", clocks - released);
        repeat (FAULT_LIMIT_CLOCKS) @(negedge clk);
        check(fault === 1'b0 && enable === 8'd180 && dut.trips === 3'd0,
              {"output not kept after the fault cleared: ", outputs_text()});

        // Fault again, then clear it with the pin still out
        open_laser(delay);
        pulse_disable(10000.0);
        released = clocks;
        await_fault(1'b0, 10);
        check(fault === 1'b0, "10 us disable pulse did not clear the fault with the pin out");
        $display("  with the pin out, fault cleared %0d clocks after release", clocks - released);
        await_fault(1'b1, FAULT_LIMIT_CLOCKS);
        check(fault === 1'b1, "fault did not return within 100 us with the pin out");
        $display("  and rose again %0d clocks after release", fault_clock - released);

        // Keep the fault through short pulses
        pin_low = 1'b0;
        pulse_disable(5000.0);
        repeat (3 * HOLD_CLOCKS) begin
            @(negedge clk);
            check(fault === 1'b1 && zero === 1'b1 && enable === 8'd0,
                  {"5 us disable pulse cleared the fault: ", outputs_text()});
        end
        pulse_disable(7000.0);
        repeat (3 * HOLD_CLOCKS) begin
            @(negedge clk);
            check(fault === 1'b1 && zero === 1'b1 && enable === 8'd0,
                  {"7 us disable pulse cleared the fault: ", outputs_text()});
        end
        $display("  5 us and 7 us disable pulses kept the fault");

        // Power cycle
        calibrate(2.6, 8'd180, result);
        await_watch(8'd180);
        $display("  power cycle cleared the fault");
    endtask

    task automatic no_fault_case();
        int result;
        int delay;
        int sets;

        $display("no fault at code 0 with the pin low");
        calibrate(1.7, 8'd0, result);
        sets = latch_sets;
        pin_low = 1'b1;
        repeat (FAULT_LIMIT_CLOCKS + 20) begin
            @(negedge clk);
            check(fault === 1'b0 && arm === 1'b0 && trip === 1'b0 && zero === 1'b1 && enable === 8'd0,
                  {"code 0 with the pin low: ", outputs_text()});
        end
        pin_low = 1'b0;

        $display("no fault with disable high and the pin low");
        code = 8'd200;
        await_watch(8'd200);
        @(negedge clk);
        #77 disable_pin = 1'b1;
        repeat (TRIP_LATENCY + 1) @(negedge clk);
        pin_low = 1'b1;
        repeat (FAULT_LIMIT_CLOCKS + 20) begin
            @(negedge clk);
            check(fault === 1'b0 && arm === 1'b0 && trip === 1'b0,
                  {"disable with the pin low: ", outputs_text()});
        end
        pin_low = 1'b0;
        @(negedge clk);
        #77 disable_pin = 1'b0;
        await_watch(8'd200);

        $display("no fault during a calibration with the pin low");
        fork
            recalibrate(-4.4, 3, result);
            begin
                @(negedge ready);
                @(negedge clk);
                pin_low = 1'b1;
                @(posedge ready);
                pin_low = 1'b0;
            end
        join
        await_watch(8'd200);
        check(latch_sets == sets && dut.trips === 3'd0,
              $sformatf("%0d trips at code 0, with disable or in calibration", latch_sets - sets));

        $display("recal during a fault");
        open_laser(delay);
        @(negedge clk);
        #113 recal = 1'b1;
        repeat (3) @(negedge clk);
        check(ready === 1'b0, {"recal not taken during a fault: ", outputs_text()});
        repeat (RUN_CLOCK + 40) begin
            @(negedge clk);
            check(fault === 1'b1 && enable === 8'd0 && arm === 1'b0,
                  {"fault not kept through recal: ", outputs_text()});
        end
        recal = 1'b0;
        check(ready === 1'b1 && zero === 1'b1 && trim === 5'(nearest_code(-4.4)),
              {"recal during a fault: ", outputs_text()});
        $display("  calibrated to trim %0d with the fault and the output kept off", trim);
        pin_low = 1'b0;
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

        // Protection against a pin out of compliance
        dropout_case();
        open_laser_case();
        headroom_case();
        reset_protocol_case();
        no_fault_case();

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
