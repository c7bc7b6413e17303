// ------------------------------------------------------------------------
// model_modes_tb.sv    mode register and test outputs of the model
// ------------------------------------------------------------------------

`timescale 1ns/1fs

module model_modes_tb;

    real  inp, inn, outp, outn, test_p, test_n, test_i;
    logic clk, track_on, hold_on, out_sel, bias_sel, ack_track, ack_hold;
    int   errors;

    cunning_hold_model dut (
        .inp(inp), .inn(inn), .clk(clk), .track_on(track_on), .hold_on(hold_on),
        .out_sel(out_sel), .bias_sel(bias_sel), .outp(outp), .outn(outn),
        .test_p(test_p), .test_n(test_n), .test_i(test_i),
        .ack_track(ack_track), .ack_hold(ack_hold));

    // slow differential ramp, 0.05 to 0.55 V over 1 us and back
    initial begin
        inp = 0.3;
        forever begin
            #0.005;
            inp = 0.3 + 0.25 * $sin(2.0 * 3.14159265 * $realtime / 2000.0);
            inn = 0.6 - inp;
        end
    end

    initial begin
        clk = 1'b0;
        #2.05;
        forever begin
            clk = 1'b1;
            #5;
            clk = 1'b0;
            #5;
        end
    end

    task automatic check(bit condition, string what);
        if (!condition) begin
            errors++;
            $display("FAIL at %0.2f ns: %s", $realtime, what);
        end
    endtask

    task automatic falling_edges(int count);
        repeat (count) @(negedge clk);
    endtask

    real held;

    initial begin
        errors   = 0;
        track_on = 1'b0;
        hold_on  = 1'b0;
        out_sel  = 1'b0;
        bias_sel = 1'b0;
        falling_edges(6);

        // normal mode: held output still through the hold phase
        #1;
        held = outp - outn;
        #3.5;
        check(outp - outn == held, "normal hold moved");
        check(ack_track === 1'b0 && ack_hold === 1'b0, "normal mode acknowledges a test mode");
        check(test_p == 0.0 && test_n == 0.0 && test_i == 0.0, "test outputs on with the selects off");

        // forced hold after two synchroniser edges and the register edge
        #1;
        hold_on = 1'b1;
        out_sel = 1'b1;
        falling_edges(2);
        #0.1;
        check(ack_hold === 1'b0, "forced hold acknowledged before the register edge");
        falling_edges(1);
        #0.1;
        check(ack_hold === 1'b1 && ack_track === 1'b0, "forced hold not acknowledged at the register edge");
        held = outp - outn;
        #100;
        check(ack_hold === 1'b1, "forced hold lost");
        check((outp - outn - held) < 1e-3 && (held - (outp - outn)) < 1e-3, "forced hold output moved");
        check(test_p == outp && test_n == outn, "test outputs do not follow the outputs");

        // continuous track, with hold_on dropped at the same instant
        hold_on  = 1'b0;
        track_on = 1'b1;
        falling_edges(3);
        @(posedge clk);
        #0.1;
        check(ack_track === 1'b1 && ack_hold === 1'b0, "continuous track not acknowledged");
        @(negedge clk);
        #4;
        held = outp - outn;
        #0.9;
        check(outp - outn != held, "output held in continuous track");

        // both requests: hold wins, but only two edges after continuous track ends
        // continuous track reaches ack_track through the latch, at the next rising edge
        hold_on = 1'b1;
        falling_edges(3);
        @(posedge clk);
        #0.1;
        check(ack_track === 1'b0, "continuous track kept with hold_on high");
        check(ack_hold === 1'b0, "forced hold entered straight from continuous track");
        falling_edges(2);
        #0.1;
        check(ack_hold === 1'b1, "forced hold not entered two edges after continuous track");
        held = outp - outn;
        #50;
        check((outp - outn - held) < 1e-3 && (held - (outp - outn)) < 1e-3, "forced hold output moved");

        // bias measure: only the bias copy
        track_on = 1'b0;
        hold_on  = 1'b0;
        out_sel  = 1'b0;
        bias_sel = 1'b1;
        falling_edges(4);
        #0.1;
        check(ack_hold === 1'b0 && ack_track === 1'b0, "bias measure acknowledges a test mode");
        check(test_i > 1e-6 && test_p == 0.0, "bias copy missing or outputs on");

        $display("errors = %0d", errors);
        $finish;
    end

endmodule
