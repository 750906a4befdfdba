// ---------------------------------------------------------------------------
// search.sv  testbench sequencer: bit-7 threshold search around sar_ctrl
// ---------------------------------------------------------------------------
// Runs in d_cosim beside the converter and sets the bench's input word,
// vin = (word - 512) LSB/32. The first conversion, at word 512 (0 V), gives
// the code c and so places the last decision's threshold within one LSB of
// (127.5 - c) LSB. Three short trials then halve a bracket of +-1.5 LSB
// around that point, and a fourth repeats the first trial's input. A repeat that
// decides otherwise shows memory of the previous conversion, unless the first
// input lies inside the final bracket (near): a threshold that close may move
// with the charge left by any earlier trial. Each trial runs
// cycles 0 to 3 and is cut by a reset as cycle 4 begins, once bit 7 is
// captured. The first conversion starts cycle 0 at 2 periods and trial k at
// 9 + 5 k periods.
`timescale 1ns / 1ps

module search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       track,
    output logic       sample,
    output logic       keep,
    output logic       conv,
    output logic       hold,
    output logic       pre,
    output logic       share,
    output logic       deliver,
    output logic       done,
    output logic [7:0] data,
    output logic [9:0] word,
    output logic [9:0] result,
    output logic       first,
    output logic       again,
    output logic       near,
    output logic       edge_hit
);

    localparam int ZERO   = 512;
    localparam int HALF   = 48;
    localparam int TRIALS = 3;

    logic       restart_n;
    logic [2:0] trial;
    logic [9:0] low;
    logic [9:0] high;
    logic [9:0] start;
    logic [3:0] ones;
    int         centre;
    int         final_word;

    sar_ctrl ctrl (
        .clk, .rst_n(rst_n && restart_n), .comp, .track, .sample, .keep, .conv, .hold,
        .pre, .share, .deliver, .done, .data
    );

    // Threshold of the last decision from the first code, in word units
    always_comb begin
        centre = ZERO + 16 * (255 - 2 * int'(data));
        if (centre < HALF) centre = HALF;
        if (centre > 1023 - HALF) centre = 1023 - HALF;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart_n <= 1'b1;
            trial     <= 3'd0;
            word      <= 10'(ZERO);
            result    <= 10'(ZERO);
            low       <= 10'd0;
            high      <= 10'd0;
            start     <= 10'd0;
            ones      <= 4'd0;
            first     <= 1'b0;
            again     <= 1'b0;
            near      <= 1'b0;
            edge_hit  <= 1'b0;
        end else if (trial == 3'd0 && ctrl.cycle == 4'd11 && done) begin
            // First conversion finished, code valid
            trial    <= 3'd1;
            low      <= 10'(centre - HALF);
            high     <= 10'(centre + HALF);
            word     <= 10'(centre);
            start    <= 10'(centre);
            edge_hit <= centre == HALF || centre == 1023 - HALF;
        end else if (trial != 3'd0 && trial <= 3'(TRIALS + 1) && ctrl.cycle == 4'd3) begin
            // Bit 7 captured: cut the trial
            restart_n <= 1'b0;
            trial     <= trial + 3'd1;
            if (trial == 3'd1)
                first <= ctrl.bits[7];
            if (trial <= 3'(TRIALS)) begin
                ones <= ones + 4'(ctrl.bits[7]);
                if (ctrl.bits[7]) begin
                    high <= word;
                    word <= 10'((int'(low) + int'(word)) / 2);
                end else begin
                    low  <= word;
                    word <= 10'((int'(word) + int'(high)) / 2);
                end
                if (trial == 3'(TRIALS)) begin
                    final_word = ctrl.bits[7] ? (int'(low) + int'(word)) / 2
                                              : (int'(word) + int'(high)) / 2;
                    result   <= 10'(final_word);
                    near     <= final_word - int'(start) <= 6 && int'(start) - final_word <= 6;
                    word     <= start;
                    edge_hit <= edge_hit || ones + 4'(ctrl.bits[7]) == 4'd0
                                         || ones + 4'(ctrl.bits[7]) == 4'(TRIALS);
                end
            end else begin
                again <= ctrl.bits[7];
            end
        end
    end

    // The reset lasts half a period, except after the repeat
    always @(negedge clk)
        if (trial <= 3'(TRIALS + 1))
            restart_n <= 1'b1;

endmodule
