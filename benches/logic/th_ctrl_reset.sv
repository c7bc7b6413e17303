// ------------------------------------------------------------------------
// th_ctrl_reset.sv    th_ctrl outputs after trst_n from random states
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module th_ctrl_reset;

    localparam int SEEDS   = 8;
    localparam int OUTPUTS = 6;
    // longer than the 11-bit wait counter can run, so that a state left over
    // from before reset shows on strobe or hold_on
    localparam int QUIET   = 2100;

    // ==================================================================== nets

    logic tck    = 1'b0;
    logic trst_n = 1'b1;
    logic tdi    = 1'b0;
    logic tsen   = 1'b0;
    logic ack_track = 1'b0;
    logic ack_hold  = 1'b0;
    logic tdo, strobe, track_on, hold_on, out_sel, bias_sel;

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

    // ==================================================================== checks

    // Names and reset values of the outputs, in the order of outputs().
    string      names [OUTPUTS] = '{"tdo", "strobe", "track_on", "hold_on", "out_sel", "bias_sel"};
    logic [OUTPUTS-1:0] unknown = '0;
    int         readings = 0;

    function automatic logic [OUTPUTS-1:0] outputs;
        return {tdo, strobe, track_on, hold_on, out_sel, bias_sel};
    endfunction

    // An output counts as unknown if it is x or z, or if it is not at its
    // reset value, since then its value depends on the state before reset.
    task automatic read_outputs(input string when);
        logic [OUTPUTS-1:0] value = outputs();
        readings++;
        for (int index = 0; index < OUTPUTS; index++)
            if (value[OUTPUTS-1-index] !== 1'b0) begin
                if (!unknown[OUTPUTS-1-index])
                    $display("UNKNOWN %s: %b %s", names[index], value[OUTPUTS-1-index], when);
                unknown[OUTPUTS-1-index] = 1'b1;
            end
    endtask

    // ==================================================================== random state

    int seed;

    function automatic logic [31:0] draw;
        return $random(seed);
    endfunction

    // Every register of th_ctrl is set, and read back so that a force that
    // did not take stops the test.
    // Forced values must be static variables.
    logic [7:0]  frame;
    logic        tsen_last;
    logic [5:0]  wait_units;
    logic [1:0]  ack_track_sync;
    logic [1:0]  ack_hold_sync;
    logic [10:0] count;
    logic [1:0]  state;
    logic [4:0]  lines;

    task scramble;
        frame          = draw();
        tsen_last      = draw();
        wait_units     = draw();
        ack_track_sync = draw();
        ack_hold_sync  = draw();
        count          = draw();
        state          = draw();
        lines          = draw();

        force dut.frame          = frame;
        force dut.tsen_last      = tsen_last;
        force dut.wait_units     = wait_units;
        force dut.ack_track_sync = ack_track_sync;
        force dut.ack_hold_sync  = ack_hold_sync;
        force dut.count          = count;
        force dut.state          = state;
        force dut.track_on       = lines[4];
        force dut.hold_on        = lines[3];
        force dut.out_sel        = lines[2];
        force dut.bias_sel       = lines[1];
        force dut.strobe         = lines[0];
        #1;
        release dut.frame;
        release dut.tsen_last;
        release dut.wait_units;
        release dut.ack_track_sync;
        release dut.ack_hold_sync;
        release dut.count;
        release dut.state;
        release dut.track_on;
        release dut.hold_on;
        release dut.out_sel;
        release dut.bias_sel;
        release dut.strobe;
        #1;

        if ({dut.frame, dut.tsen_last, dut.wait_units, dut.ack_track_sync, dut.ack_hold_sync, dut.count,
             dut.state, dut.track_on, dut.hold_on, dut.out_sel, dut.bias_sel, dut.strobe}
            !== {frame, tsen_last, wait_units, ack_track_sync, ack_hold_sync, count, state, lines})
            $fatal(1, "the random state of seed %0d did not take", seed);
    endtask

    task automatic random_inputs;
        {tdi, tsen, ack_track, ack_hold} = draw();
    endtask

    // trst_n asserted with tck stopped, then with tck and the inputs moving,
    // then released with the inputs quiet.
    task automatic reset_from_here(input string start);
        trst_n = 1'b0;
        #1;
        read_outputs({start, ", trst_n asserted, no tck edge"});

        repeat (4) begin
            random_inputs();
            #4 tck = 1'b1;
            #5 read_outputs({start, ", tck running in reset"});
            #5 tck = 1'b0;
        end

        {tdi, tsen, ack_track, ack_hold} = 4'b0000;
        #3 trst_n = 1'b1;
        repeat (QUIET) begin
            #2 tck = 1'b1;
            #5 read_outputs({start, ", after release"});
            #3 tck = 1'b0;
        end
    endtask

    // ==================================================================== run

    string start;

    initial begin
        // from the simulator's own unknown state
        #1;
        reset_from_here("x start");

        for (int index = 0; index < SEEDS; index++) begin
            seed = 1009 * index + 17;
            start = $sformatf("seed %0d", seed);
            random_inputs();
            scramble();
            reset_from_here(start);
        end

        if (readings != (SEEDS + 1) * (5 + QUIET))
            $fatal(1, "the test read the outputs %0d times, not %0d", readings, (SEEDS + 1) * (5 + QUIET));
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
