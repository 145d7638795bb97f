// Self-checking testbench of the control decode against its own truth table.

`timescale 1ns / 1ps

module daymux_ctrl_tb;

    localparam int HALF_PERIOD = 10;
    localparam int SETTLE = 3;             // clocks from a request to settled outputs
    localparam int RANDOM_REQUESTS = 200000;
    localparam int RESET_EVERY = 1500;     // mean requests between random resets
    localparam int SHOWN = 10;             // failures printed in full

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] sel = 2'd0;
    logic       en = 1'b0;
    logic       mode = 1'b0;
    logic [3:0] gate;
    logic       park;
    logic       on;
    logic       fast;

    daymux_ctrl dut (
        .clk(clk), .rst_n(rst_n), .sel(sel), .en(en), .mode(mode),
        .gate(gate), .park(park), .on(on), .fast(fast)
    );

    always #HALF_PERIOD clk = !clk;

    // REFERENCE DECODE
    // A request is {sel, en, mode}. Outputs are packed as {gate, park, on, fast}.
    function automatic logic [6:0] expected(input logic [3:0] request);
        logic [1:0] channel;
        logic       enable;
        logic       speed;
        logic [3:0] gates;

        {channel, enable, speed} = request;
        case ({enable, channel})
            3'b100:  gates = 4'b0001;
            3'b101:  gates = 4'b0010;
            3'b110:  gates = 4'b0100;
            3'b111:  gates = 4'b1000;
            default: gates = 4'b0000;
        endcase
        return {gates, !enable, enable, speed};
    endfunction

    localparam logic [6:0] POWERED_DOWN = 7'b0000_1_0_0;

    // CHECKS
    int truth_failures = 0;
    int break_failures = 0;
    int reset_failures = 0;
    int unknown_failures = 0;
    int shown = 0;
    int cycles = 0;

    logic [3:0] applied = 4'd0;      // request on the inputs
    int         held = 0;            // rising edges seen since it was applied
    logic [3:0] previous_gate = 4'b0000;
    logic       previous_park = 1'b1;

    function automatic logic [6:0] observed();
        return {gate, park, on, fast};
    endfunction

    task automatic report(input string kind);
        if (shown < SHOWN)
            $display("# %s failure at %0d ns: request %b held %0d, outputs %b, gate before %b, park before %b",
                     kind, $time, applied, held, observed(), previous_gate, previous_park);
        shown++;
    endtask

    task automatic check_running();
        logic [3:0] closing;

        // Icarus 13 returns 1 from $isunknown of a concatenation of known bits, so the
        // reduction XOR, which is x for any x or z bit, is used instead.
        if (^observed() === 1'bx) begin
            unknown_failures++;
            report("unknown");
        end

        // break before make
        closing = gate & ~previous_gate;
        if ($countones(gate) > 1) begin
            break_failures++;
            report("two gates");
        end
        if (gate != 4'b0000 && park) begin
            break_failures++;
            report("gate with park");
        end
        if (closing != 4'b0000 && (previous_gate != 4'b0000 || previous_park)) begin
            break_failures++;
            report("no open clock before a gate");
        end
        if (park && !previous_park && previous_gate != 4'b0000) begin
            break_failures++;
            report("no open clock before park");
        end

        // settled truth table
        if (held >= SETTLE && observed() !== expected(applied)) begin
            truth_failures++;
            report("truth table");
        end

        previous_gate = gate;
        previous_park = park;
    endtask

    task automatic check_powered_down();
        if (observed() !== POWERED_DOWN) begin
            reset_failures++;
            report("powered-down");
        end
    endtask

    // One clock: check what the last rising edge left, then drive the next request.
    task automatic cycle(input logic [3:0] request);
        @(negedge clk);
        cycles++;
        held++;
        check_running();
        if (request !== applied)
            held = 0;
        applied = request;
        {sel, en, mode} = request;
    endtask

    // Reset asserted between edges, checked before the next edge, and released at a falling
    // edge with the request still moving.
    task automatic reset_pulse(input int offset, input int clocks, input logic [3:0] request);
        @(negedge clk);
        #(offset);
        rst_n = 1'b0;
        #1;
        check_powered_down();
        repeat (clocks) begin
            @(negedge clk);
            check_powered_down();
            applied = request;
            {sel, en, mode} = request;
        end
        rst_n = 1'b1;
        previous_gate = 4'b0000;
        previous_park = 1'b1;
        held = 0;
    endtask

    // STIMULUS
    integer seed = 20260;
    int start, first, second, third;
    int request, length;

    function automatic int draw(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    initial begin
        // power-up reset with the inputs moving
        #1 rst_n = 1'b0;
        repeat (4) begin
            @(negedge clk);
            check_powered_down();
            {sel, en, mode} = 4'(draw(16));
        end
        reset_pulse(3, 2, 4'd0);

        // every request from every settled one, through two one-clock requests
        for (start = 0; start < 16; start++)
            for (first = 0; first < 16; first++)
                for (second = 0; second < 16; second++)
                    for (third = 0; third < 16; third++) begin
                        repeat (SETTLE) cycle(4'(start));
                        cycle(4'(first));
                        cycle(4'(second));
                        repeat (SETTLE + 1) cycle(4'(third));
                    end

        // random requests held one to six clocks, with resets between edges
        for (int index = 0; index < RANDOM_REQUESTS; index++) begin
            request = draw(16);
            length = 1 + draw(6);
            if (draw(RESET_EVERY) == 0)
                reset_pulse(1 + draw(9) + 10 * draw(2), 1 + draw(3), 4'(request));
            repeat (length) cycle(4'(request));
        end
        repeat (SETTLE + 1) cycle(applied);

        $display("# cycles %0d", cycles);
        $display("# truth table failures %0d", truth_failures);
        $display("# break-before-make failures %0d", break_failures);
        $display("# powered-down failures %0d", reset_failures);
        $display("# unknown outputs %0d", unknown_failures);
        $display("bench_failures = %0d", truth_failures + break_failures + reset_failures + unknown_failures);
        $finish;
    end

endmodule
