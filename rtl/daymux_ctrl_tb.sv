// Self-checking testbench of the control decode against its own truth table.

`timescale 1ns / 1ps

module daymux_ctrl_tb;

    localparam int HALF_PERIOD = 10;
    localparam int PERIOD_PS = 2000 * HALF_PERIOD;
    localparam int SETTLE = 4;             // clocks from a request to settled outputs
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

    // Rising edges so far, and rising edges since en was last high at one.
    int edges = 0;
    int en_low_edges = 0;

    always @(posedge clk) begin
        edges++;
        en_low_edges = en ? 0 : en_low_edges + 1;
    end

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
    int powered_down_failures = 0;
    int unknown_failures = 0;
    int shown = 0;
    int cycles = 0;

    logic [3:0] applied = 4'd0;      // request on the inputs
    int         applied_edge = 0;    // rising edges seen when its last bit changed
    logic [3:0] previous_gate = 4'b0000;
    logic       previous_park = 1'b1;

    function automatic logic [6:0] observed();
        return {gate, park, on, fast};
    endfunction

    function automatic int held();
        return edges - applied_edge;
    endfunction

    task automatic report(input string kind);
        if (shown < SHOWN)
            $display("# %s failure at %0d ns: request %b held %0d, outputs %b, gate before %b, park before %b",
                     kind, $time, applied, held(), observed(), previous_gate, previous_park);
        shown++;
    endtask

    task automatic check_running();
        logic [3:0] closing;
        logic [6:0] outputs;

        outputs = observed();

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

        // en low at the last edges: nothing may wake, whatever sel and mode do. One edge more
        // than the settle time allows for an en edge inside the aperture.
        if (en_low_edges > SETTLE && outputs[6:1] !== POWERED_DOWN[6:1]) begin
            powered_down_failures++;
            report("powered-down");
        end

        // settled truth table
        if (held() >= SETTLE && observed() !== expected(applied)) begin
            truth_failures++;
            report("truth table");
        end

        previous_gate = gate;
        previous_park = park;
    endtask

    task automatic check_reset();
        if (observed() !== POWERED_DOWN) begin
            powered_down_failures++;
            report("powered-down in reset");
        end
    endtask

    // STIMULUS
    integer seed = 20260;

    function automatic int draw(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // A time within the clock that starts at a falling edge, never on the rising edge itself,
    // where the order against the flip-flops would be a race of the simulator.
    function automatic realtime phase();
        int picoseconds;
        picoseconds = 1 + draw(PERIOD_PS - 2);
        if (picoseconds == PERIOD_PS / 2)
            picoseconds++;
        return picoseconds * 1ps;
    endfunction

    // Each input bit moves at its own random phase of the clock.
    task automatic apply(input logic [3:0] request);
        logic [3:0] start;

        start = {sel, en, mode};
        fork
            if (request[3] !== start[3]) #(phase()) sel[1] = request[3];
            if (request[2] !== start[2]) #(phase()) sel[0] = request[2];
            if (request[1] !== start[1]) #(phase()) en = request[1];
            if (request[0] !== start[0]) #(phase()) mode = request[0];
        join
        if (request !== applied)
            applied_edge = edges;
        applied = request;
    endtask

    // One clock: check what the last rising edge left, then move the inputs to the request.
    task automatic cycle(input logic [3:0] request);
        @(negedge clk);
        cycles++;
        check_running();
        apply(request);
    endtask

    // Reset asserted between edges, checked before the next edge, and released at a falling
    // edge with the request still moving.
    task automatic reset_pulse(input int offset, input int clocks, input logic [3:0] request);
        @(negedge clk);
        #(offset);
        rst_n = 1'b0;
        #1;
        check_reset();
        repeat (clocks) begin
            @(negedge clk);
            check_reset();
            {sel, en, mode} = request;
            applied = request;
        end
        rst_n = 1'b1;
        previous_gate = 4'b0000;
        previous_park = 1'b1;
        applied_edge = edges;
    endtask

    // METASTABLE FIRST FLOP
    // The request moves just ahead of a rising edge, and the first flop of one input goes
    // unknown after that edge and stays unknown through the next one, so whatever samples it
    // there takes the unknown. The second flop of the synchroniser, a lone flop with no logic
    // ahead of it, then has a whole clock to settle, and the bench settles it just after that
    // edge to either the value that the first flop held or the input's value. Registers fed
    // through logic keep what they took, so a decode read straight from the first flop shows
    // unknown outputs here. The first flop takes the input again at that edge.
    task automatic metastable(input int bit_index, input logic settle_new, input logic [3:0] request);
        logic held_value;
        logic input_value;
        logic settled;

        @(negedge clk);
        cycles++;
        check_running();
        #(HALF_PERIOD * 1ns - 2ps);
        {sel, en, mode} = request;
        case (bit_index)
            0: held_value = dut.mode_meta;
            1: held_value = dut.en_meta;
            2: held_value = dut.sel0_meta;
            default: held_value = dut.sel1_meta;
        endcase
        input_value = request[bit_index];
        settled = settle_new ? input_value : held_value;

        // A change that this edge samples may be seen at the next one instead, including a
        // change of the previous request that had not reached the flop yet.
        if (request !== applied || held_value !== input_value)
            applied_edge = edges + 1;
        applied = request;

        @(posedge clk);
        #1ps;
        case (bit_index)
            0: force dut.mode_meta = 1'bx;
            1: force dut.en_meta = 1'bx;
            2: force dut.sel0_meta = 1'bx;
            default: force dut.sel1_meta = 1'bx;
        endcase

        @(negedge clk);
        cycles++;
        check_running();

        // Released, a flop keeps the unknown until it is written, so both are written at once.
        @(posedge clk);
        #1ps;
        case (bit_index)
            0: begin release dut.mode_meta; dut.mode_meta = input_value; dut.mode_q = settled; end
            1: begin release dut.en_meta; dut.en_meta = input_value; dut.en_q = settled; end
            2: begin release dut.sel0_meta; dut.sel0_meta = input_value; dut.sel_q[0] = settled; end
            default: begin release dut.sel1_meta; dut.sel1_meta = input_value; dut.sel_q[1] = settled; end
        endcase
    endtask

    int start, first, second, third;
    int request, length;
    int metastable_cases = 0;
    int failures_before;

    initial begin
        // power-up reset with the inputs moving
        #1 rst_n = 1'b0;
        repeat (4) begin
            @(negedge clk);
            check_reset();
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

        // a metastable first flop at every input, in every state that a settled request and
        // a second request held one to SETTLE clocks reach
        failures_before = truth_failures + break_failures + powered_down_failures + unknown_failures;
        for (start = 0; start < 16; start++)
            for (first = 0; first < 16; first++)
                for (length = 1; length <= SETTLE; length++)
                    for (third = 0; third < 16; third++)
                        for (int bit_index = 0; bit_index < 4; bit_index++)
                            for (int settle_new = 0; settle_new < 2; settle_new++) begin
                                repeat (SETTLE + 1) cycle(4'(start));
                                repeat (length) cycle(4'(first));
                                metastable(bit_index, settle_new[0], 4'(third));
                                repeat (SETTLE + 1) cycle(4'(third));
                                metastable_cases++;
                            end
        $display("# metastable first flop: %0d cases, %0d failures", metastable_cases,
                 truth_failures + break_failures + powered_down_failures + unknown_failures - failures_before);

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
        $display("# powered-down failures %0d", powered_down_failures);
        $display("# unknown outputs %0d", unknown_failures);
        $display("bench_failures = %0d", truth_failures + break_failures + powered_down_failures + unknown_failures);
        $finish;
    end

endmodule
