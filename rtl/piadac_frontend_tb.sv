`timescale 1ps/1fs

module piadac_frontend_tb;

    localparam int PERIOD = 1000;
    localparam int LAUNCH = 150;
    localparam int RESET_CYCLES = 4;
    localparam int RANDOM_CYCLES = 4000;
    localparam int REPORTED = 10;

    // ideal model: 2.0 mA over 63 units into 200 ohm on each side
    localparam real HALF_STEP = 200.0 * 2.0e-3 / 63.0;
    localparam real LSB = 2.0 * HALF_STEP;

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic twos_complement = 1'bx;
    logic [5:0] data = 6'bx;
    logic [5:0] code;
    real outp, outn;

    piadac_frontend frontend (
        .clk(clk),
        .reset(reset),
        .twos_complement(twos_complement),
        .data(data),
        .code(code)
    );

    piadac_model model (
        .clk(clk),
        .d(code),
        .outp(outp),
        .outn(outn)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int checks = 0;
    int model_checks = 0;
    int reset_unknowns = 0;
    int seed = 1729;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("failure: at %0d ps, %s", $time, message);
    endtask

    // reference: a two's-complement word is its signed value plus mid-scale
    function automatic logic [5:0] expected_code(input logic reset_in, input logic twos_in, input logic [5:0] word);
        int value;
        if (reset_in)
            return 6'd32;
        value = twos_in ? $signed(word) + 32 : int'(word);
        return value[5:0];
    endfunction

    function automatic real level(input logic [5:0] word);
        return HALF_STEP * (2.0 * real'(word) - 63.0);
    endfunction

    // registered code, checked half a period after each rising edge
    logic [5:0] expected;
    logic expected_known = 1'b0;

    always @(posedge clk) begin
        expected <= expected_code(reset, twos_complement, data);
        expected_known <= 1'b1;
    end

    // model output at each falling edge, against the reference code of one falling edge earlier,
    // which the model captured t_ins after that edge
    logic [5:0] captured;
    logic captured_known = 1'b0;

    always @(negedge clk) begin
        real vdiff;
        if (expected_known) begin
            checks++;
            if (code !== expected)
                fail($sformatf("code %b, expected %b", code, expected));
        end
        if (captured_known) begin
            model_checks++;
            vdiff = outn - outp;
            if (!(vdiff >= level(captured) - LSB / 4 && vdiff <= level(captured) + LSB / 4))
                fail($sformatf("outn - outp = %.6f V for code %0d, expected %.6f V", vdiff, captured, level(captured)));
        end
        captured = expected;
        captured_known = expected_known;
    end

    // reset test: unknown outputs from the first rising edge while reset holds the inputs at X
    logic in_reset_test = 1'b0;

    always @(clk) begin
        if (clk && reset)
            in_reset_test = 1'b1;
        if (in_reset_test) begin
            #1;
            reset_unknowns += $countbits(code, 1'bx, 1'bz);
            if (outp != outp || outp > 1e300 || outp < -1e300)
                reset_unknowns++;
            if (outn != outn || outn > 1e300 || outn < -1e300)
                reset_unknowns++;
        end
    end

    task automatic launch(input logic reset_in, input logic twos_in, input logic [5:0] word);
        @(posedge clk);
        #LAUNCH;
        reset = reset_in;
        twos_complement = twos_in;
        data = word;
    endtask

    initial begin
        repeat (RESET_CYCLES)
            @(posedge clk);

        // the reset test ends at the first clock edge that can see known inputs
        #LAUNCH;
        reset = 1'b0;
        twos_complement = 1'b0;
        data = 6'd0;
        @(posedge clk);
        #1;
        in_reset_test = 1'b0;

        // every code in both formats, each pass closed by a reset pulse
        for (int format = 0; format < 2; format++) begin
            for (int word = 0; word < 64; word++)
                launch(1'b0, format[0], word[5:0]);
            launch(1'b1, format[0], 6'd63);
        end

        // random words and formats with a reset pulse every 16 cycles on average
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++)
            launch(($random(seed) & 15) == 0, $random(seed), $random(seed));

        repeat (3)
            launch(1'b0, 1'b0, 6'd0);
        @(negedge clk);
        #1;

        $display("checks = %0d", checks);
        $display("model_checks = %0d", model_checks);
        $display("failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", reset_unknowns);
        $finish(0);
    end

endmodule
