// ---------------------------------------------------------------------------
// counter.sv  two-bit register with a kept output, port-order case
// ---------------------------------------------------------------------------
module counter (
    input  logic       clk,
    input  logic       rst_n,
    output logic       keep,
    output logic [1:0] count
);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count <= '0;
        else        count <= count + 2'd1;

    assign keep = count[1];
endmodule
