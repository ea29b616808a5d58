// Offset calibration sequencer
`timescale 1ns/1ps

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       compare,
    input  logic [7:0] code,
    input  logic       recal,
    output logic [4:0] trim,
    output logic       half,
    output logic       cal,
    output logic       zero,
    output logic       strobe,
    output logic [7:0] enable,
    output logic       ready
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
                        zero   <= (code_agreed == 8'd0);
                        enable <= code_agreed;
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
                        zero   <= (code_agreed == 8'd0);
                        enable <= code_agreed;
                    end
                end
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
