module piadac_frontend (
    input  logic       clk,
    input  logic       reset,
    input  logic       twos_complement,
    input  logic [5:0] data,
    output logic [5:0] code
);

    localparam logic [5:0] MIDSCALE = 6'd32;

    // two's complement to offset binary: invert the sign bit
    logic [5:0] offset_binary;
    assign offset_binary = {data[5] ^ twos_complement, data[4:0]};

    // nothing may follow the register, so that clock to output is one flop
    always_ff @(posedge clk) begin
        if (reset)
            code <= MIDSCALE;
        else
            code <= offset_binary;
    end

endmodule
