// ------------------------------------------------------------------------
// cunning_hold_model_tb.sv    coherent sine record through the model
// ------------------------------------------------------------------------

`timescale 1ns/1fs

module cunning_hold_model_tb;

    localparam real STEP_NS   = 0.005;
    localparam real PERIOD_NS = 10.0;
    localparam real RISE_NS   = 2.05;
    localparam real VCM       = 0.3;
    localparam real PI        = 3.14159265358979;

    real  inp, inn, outp, outn, test_p, test_n, test_i;
    logic clk, track_on, hold_on, out_sel, bias_sel, ack_track, ack_hold;

    cunning_hold_model #(.STEP_NS(STEP_NS)) dut (
        .inp(inp), .inn(inn), .clk(clk), .track_on(track_on), .hold_on(hold_on),
        .out_sel(out_sel), .bias_sel(bias_sel), .outp(outp), .outn(outn),
        .test_p(test_p), .test_n(test_n), .test_i(test_i),
        .ack_track(ack_track), .ack_hold(ack_hold));

    int    cycles, samples, warmup, fd;
    real   amplitude, frequency;
    string path;

    // run settings
    initial begin
        if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("samples=%d", samples) ||
            !$value$plusargs("warmup=%d", warmup) || !$value$plusargs("out=%s", path))
            $fatal(1, "cunning_hold_model_tb: +cycles, +samples, +warmup and +out are all needed");
        if (!$value$plusargs("amplitude=%g", amplitude))
            amplitude = 0.25;
        frequency = real'(cycles) / (real'(samples) * PERIOD_NS);
        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "cunning_hold_model_tb: cannot write %s", path);
    end

    // mode lines idle in normal mode
    initial begin
        track_on = 1'b0;
        hold_on  = 1'b0;
        out_sel  = 1'b0;
        bias_sel = 1'b0;
    end

    // differential sine on the step grid
    initial begin
        inp = VCM;
        inn = VCM;
        #0;
        forever begin
            inp = VCM + amplitude * $sin(2.0 * PI * frequency * $realtime);
            inn = 2.0 * VCM - inp;
            #(STEP_NS);
        end
    end

    // clock high from 2.05 ns for half of each period, held value read at the end of hold
    initial begin
        clk = 1'b0;
        #(RISE_NS);
        repeat (warmup + samples + 1) begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2 - 0.1);
            $fdisplay(fd, "%.12e %.12e", $realtime * 1e-9, outp - outn);
            #0.1;
        end
        $fclose(fd);
        $finish;
    end

endmodule
