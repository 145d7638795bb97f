// Reset test of the control decode from unknown inputs.

`timescale 1ns / 1ps

module daymux_ctrl_reset_tb;

    localparam int HALF_PERIOD = 10;
    localparam int RELEASE = 100;          // rst_n rises, at a falling edge of the running clock
    localparam int SETUP = 2;              // known inputs ahead of the release

    // Every input is x at time zero. One group of copies sees no clock edge until after the
    // release, so a register left out of the reset is still unknown there. The other group is
    // clocked through the reset with unknown requests.
    logic clk_still;
    logic clk_running;
    logic rst_n;

    logic [3:0] request_still [16];
    logic [3:0] request_running [16];
    logic [6:0] outputs_still [16];        // {gate, park, on, fast}
    logic [6:0] outputs_running [16];

    for (genvar index = 0; index < 16; index++) begin : copies
        daymux_ctrl still (
            .clk(clk_still), .rst_n(rst_n),
            .sel(request_still[index][3:2]), .en(request_still[index][1]), .mode(request_still[index][0]),
            .gate(outputs_still[index][6:3]), .park(outputs_still[index][2]), .on(outputs_still[index][1]),
            .fast(outputs_still[index][0])
        );
        daymux_ctrl running (
            .clk(clk_running), .rst_n(rst_n),
            .sel(request_running[index][3:2]), .en(request_running[index][1]), .mode(request_running[index][0]),
            .gate(outputs_running[index][6:3]), .park(outputs_running[index][2]), .on(outputs_running[index][1]),
            .fast(outputs_running[index][0])
        );
    end

    int unknowns = 0;
    int checks = 0;

    // Every output bit that is x or z counts once.
    task automatic count_unknown(input string moment, input string group, input int request,
                                 input logic [6:0] outputs);
        checks++;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknowns++;
                $display("# unknown output bit %0d %s, %s clock, request %b, outputs %b",
                         bit_index, moment, group, 4'(request), outputs);
            end
    endtask

    task automatic count_all(input string moment);
        for (int request = 0; request < 16; request++) begin
            count_unknown(moment, "still", request, outputs_still[request]);
            count_unknown(moment, "running", request, outputs_running[request]);
        end
    endtask

    // RUNNING CLOCK
    initial begin
        #HALF_PERIOD clk_running = 1'b0;
        forever #HALF_PERIOD clk_running = !clk_running;
    end

    // RESET AND REQUESTS
    initial begin
        #(HALF_PERIOD / 2) rst_n = 1'b0;

        #(RELEASE - SETUP - HALF_PERIOD / 2);
        clk_still = 1'b0;
        for (int request = 0; request < 16; request++) begin
            request_still[request] = 4'(request);
            request_running[request] = 4'(request);
        end

        #SETUP rst_n = 1'b1;
        #0.1 count_all("at release");

        @(posedge clk_running) clk_still = 1'b1;
        #0.1 count_all("after the first edge");

        $display("# checks %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
