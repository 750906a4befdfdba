// ---------------------------------------------------------------------------
// search_tb.sv  search.sv against a comparator with a known threshold
// ---------------------------------------------------------------------------
// The comparator model converts ideally with its last threshold at
// THRESHOLD - DRIFT and its bit-7 threshold at THRESHOLD, both in input
// words (vin = (word - 512) LSB/32), so the search must end within half its
// final bracket (6 words) of THRESHOLD. FLIP makes the repeat decide
// otherwise, as memory of an earlier conversion would.
`timescale 1ns / 1ps

module search_tb;

    parameter int THRESHOLD = 512;
    parameter int DRIFT     = 0;
    parameter int FLIP      = 0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp;
    logic [9:0] word;
    logic [9:0] result;
    logic [7:0] data;
    logic       first, again, near, edge_hit;
    int         code;
    int         first_code = -1;

    search dut (
        .clk, .rst_n, .comp, .track(), .sample(), .keep(), .conv(), .hold(), .pre(), .share(),
        .deliver(), .done(), .data, .word, .result, .first, .again, .near, .edge_hit
    );

    always #166.667 clk = ~clk;

    // Ideal code of the first conversion, 32 words an LSB
    always_comb begin
        code = 128 + $floor((int'(word) - (THRESHOLD - DRIFT)) / 32.0);
        if (code < 0) code = 0;
        if (code > 255) code = 255;
    end

    always_comb begin
        if (dut.trial == 3'd0)
            comp = code[4'd10 - dut.ctrl.cycle];
        else if (dut.trial == 3'd4 && FLIP != 0)
            comp = !dut.first;
        else
            comp = int'(word) > THRESHOLD;
    end

    always @(posedge dut.trial[0])
        if (first_code < 0) first_code = data;

    initial begin
        #20 rst_n = 1'b1;
        #20 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #(40 * 333.333);
        $display("first_code = %0d", first_code);
        $display("threshold_word = %0d", result);
        $display("error_words = %0d", int'(result) - THRESHOLD);
        $display("near = %0d", near);
        $display("edge = %0d", edge_hit);
        $display("repeat_differs = %0d", first != again);
        $finish;
    end

endmodule
