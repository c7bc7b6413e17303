// ------------------------------------------------------------------------
// th_ctrl.sv    serial test-mode controller of the track-and-hold
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module th_ctrl (
    input  logic tck,
    input  logic trst_n,
    input  logic tdi,
    input  logic tsen,
    output logic tdo,
    output logic strobe,
    input  logic ack_track,
    input  logic ack_hold,
    output logic track_on,
    output logic hold_on,
    output logic out_sel,
    output logic bias_sel
);

    localparam logic [1:0] TRACK      = 2'b01;
    localparam logic [1:0] FORCE_HOLD = 2'b10;
    localparam logic [1:0] BIAS       = 2'b11;

    localparam logic [1:0] IDLE        = 2'd0;
    localparam logic [1:0] SETTLE      = 2'd1;
    localparam logic [1:0] ACKNOWLEDGE = 2'd2;
    localparam logic [1:0] COUNT       = 2'd3;

    logic [7:0]  frame;
    logic        tsen_last;
    logic [5:0]  wait_units;
    logic [1:0]  ack_track_sync;
    logic [1:0]  ack_hold_sync;
    logic [10:0] count;
    logic [1:0]  state;

    wire update   = tsen_last && !tsen;
    wire acked    = (ack_track_sync[1] == track_on) && (ack_hold_sync[1] == hold_on);
    wire [10:0] wait_cycles = {1'b0, wait_units, 4'b0000} + 11'd16;

    // shift register, read back on tdo
    always_ff @(posedge tck or negedge trst_n)
        if (!trst_n) begin
            frame     <= 8'h00;
            tsen_last <= 1'b0;
        end else begin
            tsen_last <= tsen;
            if (tsen)
                frame <= {frame[6:0], tdi};
        end

    assign tdo = frame[7];

    // acknowledge synchronisers
    always_ff @(posedge tck or negedge trst_n)
        if (!trst_n) begin
            ack_track_sync <= 2'b00;
            ack_hold_sync  <= 2'b00;
        end else begin
            ack_track_sync <= {ack_track_sync[0], ack_track};
            ack_hold_sync  <= {ack_hold_sync[0], ack_hold};
        end

    // mode lines, wait and strobe
    // Forced hold is entered in two steps: the test gates close first and the
    // sampler keeps tracking for the programmed wait, so that the follower has
    // recharged the tester's pin before the hold node is left floating.
    always_ff @(posedge tck or negedge trst_n)
        if (!trst_n) begin
            wait_units <= 6'd0;
            track_on   <= 1'b0;
            hold_on    <= 1'b0;
            out_sel    <= 1'b0;
            bias_sel   <= 1'b0;
            strobe     <= 1'b0;
            count      <= 11'd0;
            state      <= IDLE;
        end else if (update) begin
            wait_units <= frame[5:0];
            strobe     <= 1'b0;
            track_on   <= frame[7:6] == TRACK;
            out_sel    <= frame[7:6] == TRACK || frame[7:6] == FORCE_HOLD;
            bias_sel   <= frame[7:6] == BIAS;
            count      <= {1'b0, frame[5:0], 4'b0000} + 11'd16;
            if (frame[7:6] == FORCE_HOLD && !hold_on)
                state <= SETTLE;
            else begin
                hold_on <= frame[7:6] == FORCE_HOLD;
                state   <= ACKNOWLEDGE;
            end
        end else begin
            case (state)
                SETTLE:
                    if (count == 11'd1) begin
                        hold_on <= 1'b1;
                        state   <= ACKNOWLEDGE;
                    end else
                        count <= count - 11'd1;
                // The edge that sees the synchronised acknowledge is the
                // first of the wait, so strobe rises (wait + 1) x 16 edges
                // after the synchroniser shows the new mode.
                ACKNOWLEDGE:
                    if (acked) begin
                        count <= wait_cycles - 11'd1;
                        state <= COUNT;
                    end
                COUNT:
                    // a mode that drops out again restarts the wait
                    if (!acked)
                        state <= ACKNOWLEDGE;
                    else if (count == 11'd1) begin
                        strobe <= 1'b1;
                        state  <= IDLE;
                    end else
                        count <= count - 11'd1;
                default:
                    state <= IDLE;
            endcase
        end

endmodule
