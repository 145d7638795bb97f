// Clocked channel decode of the observation port, with break-before-make and park.

module daymux_ctrl (
    input  logic       clk,
    input  logic       rst_n,  // asynchronous, so the port is parked before the first clock
    input  logic [1:0] sel,    // asynchronous to clk
    input  logic       en,     // asynchronous to clk
    input  logic       mode,   // asynchronous to clk
    output logic [3:0] gate,   // transmission gate k closed
    output logic       park,   // muxout pulled low
    output logic       on,     // bias enabled
    output logic       fast    // fast mode
);

    // SYNCHRONISERS
    // Every pin passes two flip-flops before the decode. A first flop that samples a pin inside
    // its aperture may go metastable, and it has a whole clock to settle before the second one
    // reads it. The bits of sel settle independently, so a change of both bits can reach the
    // decode over two clocks, with a one-clock request between that break-before-make treats
    // like any other.
    logic sel0_meta;
    logic sel1_meta;
    logic en_meta;
    logic mode_meta;

    logic [1:0] sel_q;
    logic       en_q;
    logic       mode_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel0_meta <= 1'b0;
            sel1_meta <= 1'b0;
            en_meta   <= 1'b0;
            mode_meta <= 1'b0;
            sel_q     <= 2'd0;
            en_q      <= 1'b0;
            mode_q    <= 1'b0;
        end else begin
            sel0_meta <= sel[0];
            sel1_meta <= sel[1];
            en_meta   <= en;
            mode_meta <= mode;
            sel_q     <= {sel1_meta, sel0_meta};
            en_q      <= en_meta;
            mode_q    <= mode_meta;
        end
    end

    // DECODE
    logic [3:0] request;
    logic       all_open;

    assign request  = en_q ? 4'b0001 << sel_q : 4'b0000;
    assign all_open = gate == 4'b0000;

    // OUTPUTS
    // A gate that is no longer requested opens at once. A new gate closes only after a clock
    // with every gate open and park released, and park engages only after a clock with every
    // gate open.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gate <= 4'b0000;
            park <= 1'b1;
            on   <= 1'b0;
            fast <= 1'b0;
        end else begin
            gate <= (all_open && !park) ? request : gate & request;
            park <= !en_q && all_open;
            on   <= en_q;
            fast <= mode_q;
        end
    end

endmodule
