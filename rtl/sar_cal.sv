// Offset calibration sequencer

// Keep the precision at 1 ns, the shim's tick in d_cosim. It reports an error
// whenever ngspice backs a rejected step up by more than one tick, and a
// smooth clock lets it back up by a fraction of a nanosecond at an edge.
`timescale 1ns/1ns

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       compare,
    input  logic [7:0] code,
    input  logic       recal,
    input  logic       trip,
    input  logic       disable_pin,
    output logic [4:0] trim,
    output logic       half,
    output logic       cal,
    output logic       zero,
    output logic       strobe,
    output logic [7:0] enable,
    output logic       ready,
    output logic       arm,
    output logic       fault
);

    // Last count of the 8-clock wait
    localparam logic [2:0] WAIT_LAST = 3'd7;

    typedef enum logic [2:0] {
        IDLE,
        WAIT,
        TRIAL,
        SETTLE,
        INTEGRATE,
        INTEGRATE_LATE,
        STROBE,
        RUN
    } state_t;

    // Protection timing in clocks
    localparam int TRIPS_TO_FAULT = 4;
    localparam int CLEAR_CLOCKS = 64;
    localparam int HOLD_CLOCKS = 16;
    localparam int ARM_CLOCKS = 4;
    localparam int RESET_CLOCKS = 16;

    typedef enum logic [2:0] {
        OFF,
        WATCH,
        HOLD,
        ARMING,
        FAULT
    } protection_t;

    state_t     state;
    logic       reset_n;
    logic [2:0] wait_count;
    logic [4:0] bit_mask;
    logic [7:0] code_sample;
    logic [7:0] code_previous;
    logic [7:0] code_agreed;
    logic [4:0] decided;
    logic       recal_sample;
    logic       recal_previous;
    logic       recal_request;

    protection_t protection;
    protection_t protection_next;
    logic        trip_sync;
    logic        disable_sync;
    logic [2:0]  trips;
    logic [2:0]  trips_next;
    logic [5:0]  dwell;
    logic [5:0]  dwell_next;
    logic [4:0]  disable_count;
    logic        in_run;
    logic        reset_release;
    logic        shut;
    logic        shut_next;

    // Release reset synchronously
    synchroniser #(.WIDTH(1)) reset_sync (
        .clk(clk),
        .rst_n(rst_n),
        .d(1'b1),
        .q(reset_n)
    );

    // Synchronise the code bus
    synchroniser #(.WIDTH(8)) code_sync (
        .clk(clk),
        .rst_n(reset_n),
        .d(code),
        .q(code_sample)
    );

    // Synchronise the calibration request
    synchroniser #(.WIDTH(1)) recal_sync (
        .clk(clk),
        .rst_n(reset_n),
        .d(recal),
        .q(recal_sample)
    );

    // Act on the request's rising edge only, so a held request calibrates once
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            recal_previous <= 1'b1;
        else
            recal_previous <= recal_sample;
    end

    assign recal_request = recal_sample && !recal_previous;

    // Synchronise the trip latch and the disable pin
    synchroniser #(.WIDTH(1)) trip_synchroniser (
        .clk(clk),
        .rst_n(reset_n),
        .d(trip),
        .q(trip_sync)
    );

    synchroniser #(.WIDTH(1)) disable_synchroniser (
        .clk(clk),
        .rst_n(reset_n),
        .d(disable_pin),
        .q(disable_sync)
    );

    // Take the bus only when two successive samples agree, because an asynchronous bus can be caught mid-change
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code_previous <= '0;
            code_agreed   <= '0;
        end else begin
            code_previous <= code_sample;
            if (code_sample == code_previous)
                code_agreed <= code_sample;
        end
    end

    // Keep the trial bit when the latch saw vgate above vcompare
    assign decided = compare ? trim : (trim & ~bit_mask);

    // Step the sequence
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            wait_count <= '0;
            bit_mask   <= 5'b10000;
            trim       <= 5'd16;
            half       <= 1'b0;
            cal        <= 1'b0;
            zero       <= 1'b1;
            strobe     <= 1'b0;
            enable     <= '0;
            ready      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state      <= WAIT;
                    wait_count <= '0;
                    cal        <= 1'b1;
                    zero       <= 1'b1;
                end

                WAIT: begin
                    if (wait_count == WAIT_LAST) begin
                        state    <= TRIAL;
                        bit_mask <= 5'b10000;
                        trim     <= 5'b10000;
                        half     <= 1'b1;
                    end else begin
                        wait_count <= wait_count + 3'd1;
                    end
                end

                TRIAL: state <= SETTLE;

                SETTLE: begin
                    state <= INTEGRATE;
                    zero  <= 1'b0;
                end

                INTEGRATE: state <= INTEGRATE_LATE;

                INTEGRATE_LATE: begin
                    state  <= STROBE;
                    strobe <= 1'b1;
                end

                STROBE: begin
                    strobe <= 1'b0;
                    if (bit_mask[0]) begin
                        state  <= RUN;
                        trim   <= decided;
                        half   <= 1'b0;
                        cal    <= 1'b0;
                        zero   <= code_agreed == 8'd0 || shut_next;
                        enable <= shut_next ? 8'd0 : code_agreed;
                        ready  <= 1'b1;
                    end else begin
                        state    <= TRIAL;
                        bit_mask <= bit_mask >> 1;
                        trim     <= decided | (bit_mask >> 1);
                        zero     <= 1'b1;
                    end
                end

                RUN: begin
                    if (recal_request) begin
                        state      <= IDLE;
                        bit_mask   <= 5'b10000;
                        trim       <= 5'd16;
                        half       <= 1'b0;
                        zero       <= 1'b1;
                        enable     <= '0;
                        ready      <= 1'b0;
                    end else begin
                        zero   <= code_agreed == 8'd0 || shut_next;
                        enable <= shut_next ? 8'd0 : code_agreed;
                    end
                end
            endcase
        end
    end

    // Count the clocks disable has been high
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            disable_count <= '0;
        else if (!disable_sync)
            disable_count <= '0;
        else if (disable_count != 5'(RESET_CLOCKS))
            disable_count <= disable_count + 5'd1;
    end

    assign reset_release = !disable_sync && disable_count == 5'(RESET_CLOCKS);

    // Treat the clock that takes a recal as outside the run already, so arm falls with ready
    assign in_run = state == RUN && !recal_request;

    // Choose the next protection state
    always_comb begin
        protection_next = protection;
        trips_next      = trips;
        dwell_next      = dwell + 6'd1;

        if (reset_release) begin
            protection_next = OFF;
            trips_next      = '0;
        end else if (protection == FAULT) begin
            protection_next = FAULT;
        end else if (!in_run || code_agreed == 8'd0 || disable_sync) begin
            protection_next = OFF;
        end else begin
            case (protection)
                OFF: begin
                    protection_next = WATCH;
                    dwell_next      = '0;
                end

                WATCH: begin
                    if (trip_sync) begin
                        trips_next = trips + 3'd1;
                        dwell_next = '0;
                        if (trips_next == 3'(TRIPS_TO_FAULT))
                            protection_next = FAULT;
                        else
                            protection_next = HOLD;
                    end else if (dwell == 6'(CLEAR_CLOCKS - 1)) begin
                        trips_next = '0;
                    end
                end

                HOLD: begin
                    if (dwell == 6'(HOLD_CLOCKS - 1)) begin
                        protection_next = ARMING;
                        dwell_next      = '0;
                    end
                end

                ARMING: begin
                    if (trip_sync) begin
                        trips_next = trips + 3'd1;
                        dwell_next = '0;
                        if (trips_next == 3'(TRIPS_TO_FAULT))
                            protection_next = FAULT;
                        else
                            protection_next = HOLD;
                    end else if (dwell == 6'(ARM_CLOCKS - 1)) begin
                        protection_next = WATCH;
                        dwell_next      = '0;
                    end
                end

                default: protection_next = OFF;
            endcase
        end
    end

    // Decode shut from the next state, so that zero and enable switch on the same edge as shut
    assign shut_next = protection_next == HOLD || protection_next == ARMING || protection_next == FAULT;

    // Step the protection
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            protection <= OFF;
            trips      <= '0;
            dwell      <= '0;
            shut       <= 1'b0;
            arm        <= 1'b0;
            fault      <= 1'b0;
        end else begin
            protection <= protection_next;
            trips      <= trips_next;
            dwell      <= dwell_next;
            shut       <= shut_next;
            fault      <= protection_next == FAULT;

            // Keep arm high through the clock in which shut rises, because until then only the
            // latch holds the output off
            case (protection_next)
                WATCH, ARMING: arm <= 1'b1;
                HOLD, FAULT:   arm <= arm && !shut;
                default:       arm <= 1'b0;
            endcase
        end
    end

endmodule

// Two-flop synchroniser, asynchronous assert
module synchroniser #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= '0;
            q     <= '0;
        end else begin
            first <= d;
            q     <= first;
        end
    end

endmodule
