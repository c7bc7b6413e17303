// ------------------------------------------------------------------------
// cunning_hold_model.sv    real-number model of the track-and-hold
// ------------------------------------------------------------------------

`timescale 1ns/1fs

module cunning_hold_model #(
    parameter real STEP_NS     = 0.005,  // analog time step
    parameter real SOURCE_OHM  = 50.0,   // the bench's source resistance in front of inp and inn
    parameter real VCM         = 0.3     // input common mode, origin of every polynomial
) (
    input  real  inp, inn,          // source voltages behind SOURCE_OHM, V
    input  logic clk,               // track while high, sample on the falling edge
    input  logic track_on, hold_on, // mode requests from th_ctrl, asynchronous to clk
    input  logic out_sel, bias_sel, // test-mux enables
    output real  outp, outn,        // follower outputs, V
    output real  test_p, test_n,    // outputs through the test gates, V (0 when off)
    output real  test_i,            // bias copy into the tester's forced 0.45 V, A (0 when off)
    output logic ack_track, ack_hold);

    // ---------------------------------------------------------------- parameters
    localparam int COUNT = 23;

    localparam int HOLD_FARAD                   = 0;
    localparam int RON_OHM                      = 1;
    localparam int RON_1_OHM_PER_V              = 2;
    localparam int RON_2_OHM_PER_V2             = 3;
    localparam int TURNOFF_NS                   = 4;
    localparam int TURNOFF_1_NS_PER_V           = 5;
    localparam int TURNOFF_2_NS_PER_V2          = 6;
    localparam int TURNOFF_SLOPE2_NS3_PER_V2    = 7;
    localparam int PEDESTAL_V                   = 8;
    localparam int PEDESTAL_1                   = 9;
    localparam int PEDESTAL_2_PER_V             = 10;
    localparam int PEDESTAL_3_PER_V2            = 11;
    localparam int PEDESTAL_SLOPE2_NS2_PER_V    = 12;
    localparam int PEDESTAL_SLOPE2_X_NS2_PER_V2 = 13;
    localparam int LEAK_PER_NS                  = 14;
    localparam int LEAK_V_PER_NS                = 15;
    localparam int FOLLOWER_V                   = 16;
    localparam int FOLLOWER_GAIN                = 17;
    localparam int FOLLOWER_2_PER_V             = 18;
    localparam int FOLLOWER_3_PER_V2            = 19;
    localparam int COMPRESSION_PER_V            = 20;
    localparam int COMPRESSION_KNEE_V           = 21;
    localparam int BIAS_TEST_A                  = 22;

    string NAMES [COUNT] = '{
        "hold_farad",
        "ron_ohm",
        "ron_1_ohm_per_v",
        "ron_2_ohm_per_v2",
        "turnoff_ns",
        "turnoff_1_ns_per_v",
        "turnoff_2_ns_per_v2",
        "turnoff_slope2_ns3_per_v2",
        "pedestal_v",
        "pedestal_1",
        "pedestal_2_per_v",
        "pedestal_3_per_v2",
        "pedestal_slope2_ns2_per_v",
        "pedestal_slope2_x_ns2_per_v2",
        "leak_per_ns",
        "leak_v_per_ns",
        "follower_v",
        "follower_gain",
        "follower_2_per_v",
        "follower_3_per_v2",
        "compression_per_v",
        "compression_knee_v",
        "bias_test_a"
    };

    real            p [COUNT];
    bit [COUNT-1:0] seen;

    // one "name value" pair a line; blank lines and lines from # on are skipped
    initial begin : read_parameters
        string path, name, extra;
        reg [8*256:1] line;
        real value;
        int fd, code, index, number;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "cunning_hold_model: no +params=FILE given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cunning_hold_model: cannot open parameter file %s", path);
        number = 0;
        while ($fgets(line, fd) != 0) begin
            number = number + 1;
            code = $sscanf(line, "%s", name);
            if (code < 1 || name.substr(0, 0) == "#")
                continue;
            code = $sscanf(line, "%s %g %s", name, value, extra);
            if (code != 2)
                $fatal(1, "cunning_hold_model: %s line %0d is not a name and a number", path, number);
            index = -1;
            for (int i = 0; i < COUNT; i++)
                if (NAMES[i] == name)
                    index = i;
            if (index < 0)
                $fatal(1, "cunning_hold_model: %s line %0d names unknown parameter %s", path, number, name);
            if (seen[index])
                $fatal(1, "cunning_hold_model: %s gives %s twice", path, name);
            p[index]    = value;
            seen[index] = 1'b1;
        end
        $fclose(fd);
        for (int i = 0; i < COUNT; i++)
            if (!seen[i])
                $fatal(1, "cunning_hold_model: %s lacks parameter %s", path, NAMES[i]);
        if (!(p[HOLD_FARAD] > 0.0) || !(p[RON_OHM] + SOURCE_OHM > 0.0) || !(p[FOLLOWER_GAIN] > 0.0))
            $fatal(1, "cunning_hold_model: %s gives a non-physical hold capacitance, Ron or gain", path);
    end

    // ---------------------------------------------------------------- clk domain
    // two-flop synchronisers and the mode register, all on the falling clk edge
    logic track_sync1, track_sync2, hold_sync1, hold_sync2;
    logic mode_track, mode_hold, was_track;
    logic track_latched;

    always_ff @(negedge clk) begin
        track_sync1 <= track_on;
        track_sync2 <= track_sync1;
        hold_sync1  <= hold_on;
        hold_sync2  <= hold_sync1;
        mode_track  <= track_sync2 & ~hold_sync2;
        was_track   <= mode_track;
        // forced hold only after two falling edges without continuous track
        mode_hold   <= hold_sync2 & ~mode_track & ~was_track;
    end

    // continuous track reaches the switch only while clk is high
    always_latch
        if (clk)
            track_latched = mode_track;

    assign ack_track = track_latched & ~mode_hold;
    assign ack_hold  = mode_hold;

    wire switch_on = (clk | track_latched) & ~mode_hold;

    // ---------------------------------------------------------------- equations
    function automatic real ron(real v);
        real x = v - VCM;
        return p[RON_OHM] + p[RON_1_OHM_PER_V] * x + p[RON_2_OHM_PER_V2] * x * x;
    endfunction

    function automatic real tau_ns(real v);
        return (SOURCE_OHM + ron(v)) * p[HOLD_FARAD] * 1e9;
    endfunction

    // Hold-node slope in V/ns while tracking. The slope terms are fitted on
    // full-scale tones up to 61/128 of the clock, so a hold node faster than a
    // full-scale tone at half the clock, as just after an input step, takes
    // them at that slope (0.0785 V/ns, rounded up).
    localparam real SLOPE_LIMIT = 0.08;

    function automatic real slope(real held, real v);
        real rate = (v - held) / tau_ns(v);
        return rate > SLOPE_LIMIT ? SLOPE_LIMIT : (rate < -SLOPE_LIMIT ? -SLOPE_LIMIT : rate);
    endfunction

    function automatic real turnoff(real v, real rate);
        real x = v - VCM;
        real delay = p[TURNOFF_NS] + p[TURNOFF_1_NS_PER_V] * x + p[TURNOFF_2_NS_PER_V2] * x * x
                     + p[TURNOFF_SLOPE2_NS3_PER_V2] * rate * rate;
        return delay > 0.0 ? delay : 0.0;
    endfunction

    function automatic real pedestal(real v, real rate);
        real x = v - VCM;
        return p[PEDESTAL_V] + p[PEDESTAL_1] * x + p[PEDESTAL_2_PER_V] * x * x + p[PEDESTAL_3_PER_V2] * x * x * x
               + (p[PEDESTAL_SLOPE2_NS2_PER_V] + p[PEDESTAL_SLOPE2_X_NS2_PER_V2] * x) * rate * rate;
    endfunction

    function automatic real follower(real v);
        real x = v - VCM;
        real above = x > p[COMPRESSION_KNEE_V] ? x - p[COMPRESSION_KNEE_V] : 0.0;
        return p[FOLLOWER_V] + p[FOLLOWER_GAIN] * x + p[FOLLOWER_2_PER_V] * x * x + p[FOLLOWER_3_PER_V2] * x * x * x
               - p[COMPRESSION_PER_V] * above * above;
    endfunction

    // track: first-order lag behind an input taken as linear over the interval
    // hold: leakage towards the input
    function automatic real advance(real held, real input_from, real input_to, real span, bit tracking);
        real slope, tau, decay;
        if (span <= 0.0)
            return held;
        if (tracking) begin
            slope = (input_to - input_from) / span;
            tau   = tau_ns(input_to);
            decay = $exp(-span / tau);
            return input_to - slope * tau + (held - input_from + slope * tau) * decay;
        end
        return held + span * (p[LEAK_PER_NS] * (input_to - held) + p[LEAK_V_PER_NS]);
    endfunction

    // ---------------------------------------------------------------- analog state
    real hold_p, hold_n;
    real input_p, input_n;
    real last_time;
    bit  tracking_p, tracking_n;
    int  ticket;

    task automatic settle_to_now();
        real now = $realtime;
        hold_p    = advance(hold_p, input_p, inp, now - last_time, tracking_p);
        hold_n    = advance(hold_n, input_n, inn, now - last_time, tracking_n);
        input_p   = inp;
        input_n   = inn;
        last_time = now;
    endtask

    task automatic drive_outputs();
        outp   = follower(hold_p);
        outn   = follower(hold_n);
        test_p = out_sel  ? outp        : 0.0;
        test_n = out_sel  ? outn        : 0.0;
        test_i = bias_sel ? p[BIAS_TEST_A] : 0.0;
    endtask

    initial begin
        tracking_p = 1'b0;
        tracking_n = 1'b0;
        ticket     = 0;
        #0;
        hold_p     = inp;
        hold_n     = inn;
        input_p    = inp;
        input_n    = inn;
        last_time  = $realtime;
        drive_outputs();
        // half a step off the bench's own grid, so no read races an input update
        #(STEP_NS / 2);
        forever begin
            settle_to_now();
            drive_outputs();
            #(STEP_NS);
        end
    end

    // Each side opens after its own turn-off delay, and takes its pedestal,
    // both set by its input level and hold-node slope at the falling edge, as
    // characterised. A switch turned on again in between cancels the pending
    // opening.
    task automatic open_side(bit positive, real level, real rate, int issued);
        #(turnoff(level, rate));
        if (issued != ticket)
            return;
        settle_to_now();
        if (positive) begin
            tracking_p = 1'b0;
            hold_p     = hold_p + pedestal(level, rate);
        end else begin
            tracking_n = 1'b0;
            hold_n     = hold_n + pedestal(level, rate);
        end
        drive_outputs();
    endtask

    // The slope is taken from the state of the last step, before settling to
    // the edge, because an input that a bench updates at the same instant as
    // clk may or may not be seen yet.
    always @(switch_on) begin
        real rate_p, rate_n;
        rate_p = tracking_p ? slope(hold_p, input_p) : 0.0;
        rate_n = tracking_n ? slope(hold_n, input_n) : 0.0;
        settle_to_now();
        ticket = ticket + 1;
        if (switch_on === 1'b1) begin
            tracking_p = 1'b1;
            tracking_n = 1'b1;
        end else begin
            fork
                open_side(1'b1, inp, rate_p, ticket);
                open_side(1'b0, inn, rate_n, ticket);
            join_none
        end
        drive_outputs();
    end

endmodule
