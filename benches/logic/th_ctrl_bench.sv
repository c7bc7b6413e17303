// ------------------------------------------------------------------------
// th_ctrl_bench.sv    self-checking th_ctrl bench around the model
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module th_ctrl_bench;

    localparam logic [1:0] NORMAL     = 2'b00;
    localparam logic [1:0] TRACK      = 2'b01;
    localparam logic [1:0] FORCE_HOLD = 2'b10;
    localparam logic [1:0] BIAS       = 2'b11;

    localparam real TCK_HALF_NS  = 10.0;
    localparam real CLK_HALF_NS  = 5.0;
    localparam real CLK_PHASE_NS = 3.3;
    localparam real COMMON_V     = 0.3;
    // An acknowledge closer than this to a tck edge makes the expected strobe
    // edge ambiguous, so each one counts as a failure of its own.
    localparam real RACE_NS      = 0.2;

    // ==================================================================== nets

    logic tck    = 1'b0;
    logic clk    = 1'b0;
    logic trst_n = 1'b0;
    logic tdi    = 1'b0;
    logic tsen   = 1'b0;
    logic tdo, strobe;
    logic ack_track, ack_hold;
    logic track_on, hold_on, out_sel, bias_sel;

    real  input_v = 0.0;
    real  inp, inn;
    real  outp, outn, test_p, test_n, test_i;

    assign inp = COMMON_V + input_v / 2;
    assign inn = COMMON_V - input_v / 2;

    th_ctrl dut (
        .tck       (tck),
        .trst_n    (trst_n),
        .tdi       (tdi),
        .tsen      (tsen),
        .tdo       (tdo),
        .strobe    (strobe),
        .ack_track (ack_track),
        .ack_hold  (ack_hold),
        .track_on  (track_on),
        .hold_on   (hold_on),
        .out_sel   (out_sel),
        .bias_sel  (bias_sel));

    // A 50 ps step is ten times the model's own. The track phase is solved
    // exactly between steps, and this bench judges levels, not edges.
    cunning_hold_model #(.STEP_NS(0.05)) model (
        .inp       (inp),
        .inn       (inn),
        .clk       (clk),
        .track_on  (track_on),
        .hold_on   (hold_on),
        .out_sel   (out_sel),
        .bias_sel  (bias_sel),
        .outp      (outp),
        .outn      (outn),
        .test_p    (test_p),
        .test_n    (test_n),
        .test_i    (test_i),
        .ack_track (ack_track),
        .ack_hold  (ack_hold));

    // ==================================================================== clocks

    bit clk_running = 1'b1;

    always #(TCK_HALF_NS) tck = ~tck;

    initial begin
        #(CLK_PHASE_NS);
        forever begin
            #(CLK_HALF_NS);
            if (clk_running)
                clk = ~clk;
        end
    end

    // ==================================================================== records

    int  edges = 0;
    real edge_time = 0.0;
    logic [1:0] ack_sampled = 2'b00;
    int  ack_edge = 0;
    int  ack_races = 0;

    // tck edges, and the edge at which the synchroniser's first flop takes
    // a new acknowledge
    always @(posedge tck) begin
        edges     = edges + 1;
        edge_time = $realtime;
        if ({ack_track, ack_hold} !== ack_sampled) begin
            ack_sampled = {ack_track, ack_hold};
            ack_edge    = edges;
        end
    end

    always @(ack_track or ack_hold)
        if ($realtime - edge_time < RACE_NS || edge_time + 2 * TCK_HALF_NS - $realtime < RACE_NS)
            ack_races = ack_races + 1;

    int track_changes, hold_changes, out_changes, bias_changes;
    int track_edge, hold_edge, out_edge, bias_edge;
    int strobe_rises, strobe_falls, strobe_rise_edge, strobe_fall_edge;
    int ack_hold_rises, ack_hold_rise_edge;

    always @(track_on) begin track_changes++; track_edge = edges; end
    always @(hold_on)  begin hold_changes++;  hold_edge  = edges; end
    always @(out_sel)  begin out_changes++;   out_edge   = edges; end
    always @(bias_sel) begin bias_changes++;  bias_edge  = edges; end
    always @(posedge strobe) begin strobe_rises++; strobe_rise_edge = edges; end
    always @(negedge strobe) begin strobe_falls++; strobe_fall_edge = edges; end
    always @(posedge ack_hold) begin ack_hold_rises++; ack_hold_rise_edge = edges; end

    task automatic clear_records;
        track_changes  = 0;
        hold_changes   = 0;
        out_changes    = 0;
        bias_changes   = 0;
        strobe_rises   = 0;
        strobe_falls   = 0;
        ack_hold_rises = 0;
    endtask

    // ==================================================================== checks

    int checks   = 0;
    int failures = 0;

    task automatic check(input string name, input bit passed, input string detail);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic string mode_name(input logic [1:0] mode);
        case (mode)
            NORMAL:     return "normal";
            TRACK:      return "track";
            FORCE_HOLD: return "hold";
            default:    return "bias";
        endcase
    endfunction

    function automatic int wait_edges(input logic [5:0] wait_units);
        return (wait_units + 1) * 16;
    endfunction

    function automatic logic [3:0] lines_of(input logic [1:0] mode);
        // track_on, hold_on, out_sel, bias_sel
        case (mode)
            NORMAL:     return 4'b0000;
            TRACK:      return 4'b1010;
            FORCE_HOLD: return 4'b0110;
            default:    return 4'b0001;
        endcase
    endfunction

    // ==================================================================== tester

    logic [7:0] shifted = 8'h00;
    logic [7:0] readback;
    int         update_edge;

    // Drives tdi and tsen on the falling tck edge, reads tdo before each
    // shift, and leaves update_edge at the rising edge that takes the frame.
    task automatic shift_bits(input logic [31:0] bits, input int count);
        for (int index = count - 1; index >= 0; index--) begin
            @(negedge tck);
            readback = {readback[6:0], tdo};
            tsen     = 1'b1;
            tdi      = bits[index];
        end
        @(negedge tck);
        tsen        = 1'b0;
        tdi         = 1'b0;
        update_edge = edges + 1;
    endtask

    task automatic start_frame(input logic [1:0] mode, input logic [5:0] wait_units);
        clear_records();
        shift_bits({24'h0, mode, wait_units}, 8);
        @(posedge tck);
    endtask

    task automatic wait_for_strobe(input int limit);
        int start = edges;
        while (!strobe && edges - start < limit)
            @(negedge tck);
    endtask

    // ==================================================================== mode change

    logic [1:0] mode_now = NORMAL;

    // One update as a tester makes it, with every check on the controller's
    // side: lines, their order, strobe timing and readback.
    task automatic change_mode(input logic [1:0] mode, input logic [5:0] wait_units);
        string name = $sformatf("%s->%s w%0d", mode_name(mode_now), mode_name(mode), wait_units);
        int    length = wait_edges(wait_units);
        bit    entering_hold = mode == FORCE_HOLD && mode_now != FORCE_HOLD;
        logic [7:0] previous = shifted;
        logic [3:0] lines = lines_of(mode);
        int    mode_edge, expected;

        start_frame(mode, wait_units);
        shifted = {mode, wait_units};
        @(negedge tck);

        check({name, ": readback"}, readback === previous,
              $sformatf("tdo gave %h, the last frame was %h", readback, previous));
        check({name, ": strobe falls"}, strobe === 1'b0,
              $sformatf("strobe %b after the update edge", strobe));
        check({name, ": lines at update"},
              {track_on, out_sel, bias_sel} === {lines[3], lines[1:0]}
              && hold_on === (mode == FORCE_HOLD && !entering_hold),
              $sformatf("track_on %b hold_on %b out_sel %b bias_sel %b", track_on, hold_on, out_sel, bias_sel));

        wait_for_strobe(2 * length + 400);
        check({name, ": strobe"}, strobe === 1'b1, "strobe never rose");

        // forced-hold entry order
        if (entering_hold) begin
            check({name, ": hold_on after the wait"}, hold_changes == 1 && hold_edge == update_edge + length,
                  $sformatf("hold_on changed %0d times, last at edge +%0d, wait %0d",
                            hold_changes, hold_edge - update_edge, length));
            check({name, ": out_sel first"}, out_sel === 1'b1 && (out_changes == 0 || out_edge == update_edge),
                  $sformatf("out_sel changed %0d times, last at edge +%0d", out_changes, out_edge - update_edge));
            check({name, ": sampler tracks during the wait"},
                  ack_hold_rises == 1 && ack_hold_rise_edge >= update_edge + length,
                  $sformatf("ack_hold rose %0d times, last at edge +%0d", ack_hold_rises,
                            ack_hold_rise_edge - update_edge));
            mode_edge = update_edge + length;
        end else begin
            check({name, ": hold_on at update"}, hold_changes == 0 || hold_edge == update_edge,
                  $sformatf("hold_on changed at edge +%0d", hold_edge - update_edge));
            mode_edge = update_edge;
        end

        check({name, ": lines settled"}, {track_on, hold_on, out_sel, bias_sel} === lines_of(mode),
              $sformatf("track_on %b hold_on %b out_sel %b bias_sel %b", track_on, hold_on, out_sel, bias_sel));
        check({name, ": lines change once"},
              track_changes <= 1 && out_changes <= 1 && bias_changes <= 1 && hold_changes <= 1
              && (track_changes == 0 || track_edge == update_edge)
              && (out_changes == 0 || out_edge == update_edge)
              && (bias_changes == 0 || bias_edge == update_edge),
              $sformatf("changes: track_on %0d, out_sel %0d, bias_sel %0d, hold_on %0d",
                        track_changes, out_changes, bias_changes, hold_changes));
        check({name, ": acknowledged"}, {ack_track, ack_hold} === lines[3:2],
              $sformatf("ack_track %b ack_hold %b at strobe", ack_track, ack_hold));

        // strobe exactly (wait + 1) x 16 edges after the synchroniser shows the mode
        expected = (ack_edge + 1 > mode_edge ? ack_edge + 1 : mode_edge) + length;
        check({name, ": strobe timing"}, strobe_rises == 1 && strobe_rise_edge == expected,
              $sformatf("strobe rose %0d times, at edge +%0d; expected +%0d",
                        strobe_rises, strobe_rise_edge - update_edge, expected - update_edge));
        mode_now = mode;
    endtask

    // ==================================================================== model outputs

    task automatic settle_model(input int clk_cycles);
        repeat (clk_cycles) @(negedge clk);
        #(CLK_HALF_NS / 2);
    endtask

    function automatic bit near(input real value, input real target, input real tolerance);
        return value >= target - tolerance && value <= target + tolerance;
    endfunction

    // the model's own bias copy, from its parameter file
    real bias_test_a;

    initial begin : read_bias
        string path, name;
        reg [8*256:1] line;
        real value;
        int file;
        bit found;

        found = 1'b0;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "no +params=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        while ($fgets(line, file) != 0)
            if ($sscanf(line, "%s %g", name, value) == 2 && name == "bias_test_a") begin
                bias_test_a = value;
                found       = 1'b1;
            end
        $fclose(file);
        if (!found)
            $fatal(1, "%s gives no bias_test_a", path);
    end

    // last differential output at the end of a normal hold phase
    real normal_sample;
    always @(posedge clk)
        if (!ack_track && !ack_hold)
            normal_sample = outp - outn;

    // An input step in the middle of a hold phase moves the outputs at once in
    // continuous track, and only after the next track phase otherwise.
    task automatic input_step(input string name, input bit continuous);
        real level, early, change;

        @(negedge clk);
        #1;
        level   = outp - outn;
        input_v = input_v / 2;
        #2;
        early = outp - outn - level;
        repeat (2) @(negedge clk);
        #2;
        change  = outp - outn - level;
        input_v = input_v * 2;
        settle_model(4);

        check({name, ": follows a step at the next sample"}, near(change, -0.2, 0.02),
              $sformatf("output moved by %g V for a -0.2 V step", change));
        if (continuous)
            check({name, ": follows a step in continuous track"}, near(early, change, 0.1 * 0.2),
                  $sformatf("output moved by %g V within 2 ns, %g V in the end", early, change));
        else
            check({name, ": holds until the next track phase"}, near(early, 0.0, 1e-3),
                  $sformatf("output moved by %g V within 2 ns of the step in hold", early));
    endtask

    // What the outputs and test pins show in each mode once strobe is high.
    task automatic check_model(input string name);
        real held, moved, step;
        case (mode_now)
            NORMAL: begin
                check({name, ": test pins off"}, test_p == 0.0 && test_n == 0.0 && test_i == 0.0,
                      $sformatf("test_p %g test_n %g test_i %g", test_p, test_n, test_i));
                input_step(name, 1'b0);
            end
            TRACK: begin
                check({name, ": test pins carry the outputs"}, test_p == outp && test_n == outn && test_i == 0.0,
                      $sformatf("test_p %g outp %g test_n %g outn %g test_i %g", test_p, outp, test_n, outn, test_i));
                input_step(name, 1'b1);
            end
            FORCE_HOLD: begin
                held = test_p - test_n;
                check({name, ": test pins carry the outputs"}, test_p == outp && test_n == outn && test_i == 0.0,
                      $sformatf("test_p %g outp %g test_n %g outn %g test_i %g", test_p, outp, test_n, outn, test_i));
                check({name, ": held value is the normal sample"}, near(held, normal_sample, 1e-3),
                      $sformatf("held %g V, normal sample %g V", held, normal_sample));
                step    = -2 * input_v;
                input_v = -input_v;
                settle_model(20);
                moved = test_p - test_n - held;
                check({name, ": holds against an input step"}, near(moved, 0.0, 1e-3),
                      $sformatf("moved by %g V for a %g V step", moved, step));
                input_v = -input_v;
                settle_model(20);
            end
            BIAS: begin
                check({name, ": bias copy on"}, test_i == bias_test_a && test_p == 0.0 && test_n == 0.0,
                      $sformatf("test_i %g A against %g A, test_p %g test_n %g", test_i, bias_test_a, test_p, test_n));
                input_step(name, 1'b0);
            end
        endcase
    endtask

    // ==================================================================== cases

    task automatic reset_case;
        trst_n = 1'b0;
        repeat (3) @(negedge tck);
        check("reset: outputs",
              {tdo, strobe, track_on, hold_on, out_sel, bias_sel} === 6'b000000,
              $sformatf("tdo %b strobe %b track_on %b hold_on %b out_sel %b bias_sel %b",
                        tdo, strobe, track_on, hold_on, out_sel, bias_sel));
        trst_n = 1'b1;
        shifted  = 8'h00;
        mode_now = NORMAL;
        settle_model(8);
    endtask

    // Every ordered pair of the four modes once, then each mode again with
    // another wait.
    task automatic tour_step(input logic [1:0] mode, input logic [5:0] wait_units);
        change_mode(mode, wait_units);
        check_model($sformatf("%s w%0d", mode_name(mode), wait_units));
    endtask

    task automatic mode_tour;
        tour_step(TRACK,      6'd0);
        tour_step(FORCE_HOLD, 6'd3);
        tour_step(BIAS,       6'd63);
        tour_step(NORMAL,     6'd1);
        tour_step(FORCE_HOLD, 6'd0);
        tour_step(TRACK,      6'd7);
        tour_step(BIAS,       6'd2);
        tour_step(FORCE_HOLD, 6'd0);
        tour_step(NORMAL,     6'd5);
        tour_step(BIAS,       6'd63);
        tour_step(TRACK,      6'd1);
        tour_step(NORMAL,     6'd4);
        tour_step(NORMAL,     6'd9);
        tour_step(TRACK,      6'd0);
        tour_step(TRACK,      6'd6);
        tour_step(FORCE_HOLD, 6'd2);
        tour_step(FORCE_HOLD, 6'd11);
        tour_step(BIAS,       6'd0);
        tour_step(BIAS,       6'd3);
        tour_step(NORMAL,     6'd0);
    endtask

    // clk stopped low and high: the acknowledge cannot come, so strobe stays low
    task automatic stopped_clock_case(input logic [1:0] mode, input logic level);
        string name = $sformatf("clk stopped %0b, %s", level, mode_name(mode));
        int    length = wait_edges(6'd0);
        logic [3:0] lines = lines_of(mode);
        int    expected;

        @(negedge clk);
        if (level)
            @(posedge clk);
        clk_running = 1'b0;
        start_frame(mode, 6'd0);
        shifted = {mode, 6'd0};
        repeat (8 * length) @(negedge tck);
        check({name, ": strobe stays low"}, strobe_rises == 0 && strobe === 1'b0,
              $sformatf("strobe rose at edge +%0d", strobe_rise_edge - update_edge));
        check({name, ": lines set"}, {track_on, out_sel, bias_sel} === {lines[3], lines[1:0]},
              $sformatf("track_on %b out_sel %b bias_sel %b", track_on, out_sel, bias_sel));

        clk_running = 1'b1;
        wait_for_strobe(4 * length + 400);
        expected = ack_edge + 1 + length;
        check({name, ": strobe after restart"}, strobe_rises == 1 && strobe_rise_edge == expected,
              $sformatf("strobe rose %0d times, at edge +%0d; expected +%0d",
                        strobe_rises, strobe_rise_edge - update_edge, expected - update_edge));
        mode_now = mode;
        check_model(name);
        change_mode(NORMAL, 6'd0);
    endtask

    // A frame shifted, and taken, while the previous wait still runs.
    task automatic update_in_wait_case;
        string name = "update in wait";
        int    first_update;
        int    length;

        change_mode(BIAS, 6'd0);
        start_frame(TRACK, 6'd7);
        shifted      = {TRACK, 6'd7};
        first_update = update_edge;
        repeat (4) @(negedge tck);
        clear_records();
        shift_bits({24'h0, BIAS, 6'd1}, 8);
        check({name, ": lines kept while shifting"}, track_changes == 0 && out_changes == 0 && bias_changes == 0,
              $sformatf("changes: track_on %0d, out_sel %0d, bias_sel %0d", track_changes, out_changes, bias_changes));
        check({name, ": no strobe of the first frame"}, strobe_rises == 0, "strobe rose while the first wait ran");
        check({name, ": readback"}, readback === {TRACK, 6'd7},
              $sformatf("tdo gave %h", readback));
        @(posedge tck);
        clear_records();
        shifted = {BIAS, 6'd1};
        mode_now = TRACK;
        length = wait_edges(6'd1);
        wait_for_strobe(4 * length + 400);
        check({name, ": strobe of the second frame"},
              strobe === 1'b1 && strobe_rise_edge == (ack_edge + 1 > update_edge ? ack_edge + 1 : update_edge) + length,
              $sformatf("strobe %b, rose at edge +%0d", strobe, strobe_rise_edge - update_edge));
        check({name, ": lines of the second frame"}, {track_on, hold_on, out_sel, bias_sel} === lines_of(BIAS),
              $sformatf("track_on %b hold_on %b out_sel %b bias_sel %b", track_on, hold_on, out_sel, bias_sel));
        mode_now = BIAS;
        check_model(name);
    endtask

    // A long shift whose tsen spans the rise of strobe: strobe must rise on
    // time and fall only at the update.
    task automatic shift_across_strobe_case;
        string name = "shift across strobe";
        int    length = wait_edges(6'd0);
        int    strobe_edge;

        change_mode(TRACK, 6'd0);
        change_mode(NORMAL, 6'd0);
        start_frame(TRACK, 6'd0);
        shifted = {TRACK, 6'd0};
        @(negedge tck);
        clear_records();
        shift_bits({8'hA5, 8'h3C, 8'h0F, FORCE_HOLD, 6'd1}, 32);
        check({name, ": strobe rose while shifting"}, strobe_rises == 1 && strobe_falls == 0,
              $sformatf("strobe rose %0d and fell %0d times during the shift", strobe_rises, strobe_falls));
        strobe_edge = strobe_rise_edge;
        check({name, ": readback"}, readback === 8'h0F,
              $sformatf("tdo gave %h for the last 8 bits out, 16 bits after they went in", readback));
        @(posedge tck);
        @(negedge tck);
        check({name, ": strobe falls at update"}, strobe === 1'b0 && strobe_fall_edge == update_edge,
              $sformatf("strobe %b, fell at edge +%0d", strobe, strobe_fall_edge - update_edge));
        shifted  = {FORCE_HOLD, 6'd1};
        mode_now = FORCE_HOLD;
        wait_for_strobe(4 * wait_edges(6'd1) + 400);
        check({name, ": forced hold entered"}, {track_on, hold_on, out_sel, bias_sel} === lines_of(FORCE_HOLD)
              && hold_edge == update_edge + wait_edges(6'd1) && strobe === 1'b1,
              $sformatf("hold_on at edge +%0d, strobe %b", hold_edge - update_edge, strobe));
        check_model(name);
        change_mode(NORMAL, 6'd0);
    endtask

    // trst_n in the middle of a wait
    task automatic reset_in_wait_case;
        change_mode(TRACK, 6'd0);
        start_frame(FORCE_HOLD, 6'd20);
        repeat (40) @(negedge tck);
        reset_case();
        check("reset in wait: stays in normal", !strobe && !hold_on && !out_sel, "a line rose after reset");
        repeat (wait_edges(6'd20) + 40) @(negedge tck);
        check("reset in wait: nothing left over", !strobe && !hold_on && !out_sel && !track_on && !bias_sel
              && {ack_track, ack_hold} === 2'b00,
              $sformatf("strobe %b hold_on %b out_sel %b ack %b%b", strobe, hold_on, out_sel, ack_track, ack_hold));
    endtask

    // ==================================================================== run

    initial begin
        input_v = 0.4;
        repeat (2) @(negedge tck);
        reset_case();
        check("normal after reset: test pins off", test_p == 0.0 && test_n == 0.0 && test_i == 0.0,
              $sformatf("test_p %g test_n %g test_i %g", test_p, test_n, test_i));

        mode_tour();
        stopped_clock_case(TRACK, 1'b0);
        stopped_clock_case(FORCE_HOLD, 1'b1);
        update_in_wait_case();
        shift_across_strobe_case();
        reset_in_wait_case();

        check("acknowledges clear of tck edges", ack_races == 0,
              $sformatf("%0d acknowledges within %.1f ns of a tck edge", ack_races, RACE_NS));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A bench that hangs must not print a count.
    initial begin
        #5_000_000;
        $fatal(1, "the bench did not finish within its time limit, after %0d checks", checks);
    end

endmodule
