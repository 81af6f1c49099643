`timescale 1ns / 1ps

module cal_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       cmp1,
    input  logic       cmp2,
    output logic       cal,
    output logic [4:0] trim1,
    output logic [4:0] trim2,
    output logic       run,
    output logic       ready
);

    localparam logic [4:0] MIDSCALE = 5'b10000;
    localparam logic [1:0] SETTLE_LAST = 2'd1;
    localparam logic [1:0] BIT_LAST = 2'd3;

    typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, DONE} state_t;

    logic       armed;
    logic [1:0] release_sync;
    logic       reset_n;
    logic [1:0] cmp1_sync;
    logic [1:0] cmp2_sync;
    state_t     state;
    logic [1:0] count;
    logic [4:0] probe;

    // reset with synchronised release
    // en and bias_ok both hold the reset, so a supply ramp with en tied high and a fall of bias_ok
    // in the search or in run start the sequence over from midscale.
    assign armed = en & bias_ok;

    always_ff @(posedge clk or negedge armed)
        if (!armed)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    // comparator synchronisers
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cmp1_sync <= 2'b00;
            cmp2_sync <= 2'b00;
        end else begin
            cmp1_sync <= {cmp1_sync[0], cmp1};
            cmp2_sync <= {cmp2_sync[0], cmp2};
        end

    // successive approximation, four periods a bit
    // a comparator reading 1 means its input is too positive, so the probed
    // bit is cleared. the decision uses the sample taken three periods after
    // the code changed, which covers the synchroniser and comparator delay.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            count <= 2'd0;
            probe <= MIDSCALE;
            trim1 <= MIDSCALE;
            trim2 <= MIDSCALE;
            cal <= 1'b0;
            run <= 1'b0;
            ready <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    cal <= 1'b1;
                    state <= SETTLE;
                end

                SETTLE:
                    if (count == SETTLE_LAST) begin
                        count <= 2'd0;
                        state <= SEARCH;
                    end else begin
                        count <= count + 2'd1;
                    end

                SEARCH: begin
                    count <= count + 2'd1;
                    if (count == BIT_LAST) begin
                        trim1 <= (cmp1_sync[1] ? trim1 & ~probe : trim1) | (probe >> 1);
                        trim2 <= (cmp2_sync[1] ? trim2 & ~probe : trim2) | (probe >> 1);
                        probe <= probe >> 1;
                        if (probe[0]) begin
                            cal <= 1'b0;
                            run <= 1'b1;
                            ready <= 1'b1;
                            state <= DONE;
                        end
                    end
                end

                default: ;
            endcase
        end

endmodule

// wrapper for ngspice d_cosim, which connects one input vector and one
// output vector with the first element of each node list on the MSB.
module cal_seq_cosim (
    input  logic [4:0]  in,
    output logic [12:0] out
);

    logic       cal;
    logic [4:0] trim1;
    logic [4:0] trim2;
    logic       run;
    logic       ready;

    cal_seq sequencer (
        .clk(in[4]),
        .en(in[3]),
        .bias_ok(in[2]),
        .cmp1(in[1]),
        .cmp2(in[0]),
        .cal(cal),
        .trim1(trim1),
        .trim2(trim2),
        .run(run),
        .ready(ready)
    );

    assign out = {cal, trim1, trim2, run, ready};

endmodule
