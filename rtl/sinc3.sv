module sinc3 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bs,
    output logic signed [15:0] code,
    output logic               valid
);

    // bs changes early in P1 (clk high), so it is taken half a period later
    logic bs_q;
    always_ff @(negedge clk) begin
        if (!rst_n) bs_q <= 1'b0;
        else        bs_q <= bs;
    end

    logic signed [22:0] x;
    assign x = bs_q ? 23'sd1 : -23'sd1;

    // integrators at the bit rate, modulo 2^23
    logic signed [22:0] integ1, integ2, integ3;
    logic [6:0] phase;
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
            phase  <= '0;
        end else begin
            integ1 <= integ1 + x;
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
            phase  <= phase + 7'd1;
        end
    end

    // combs at the output rate
    logic signed [22:0] delay1, delay2, delay3;
    logic signed [22:0] comb1, comb2, comb3;
    assign comb1 = integ3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    // full scale is +-2^21, so the code is comb3 / 64 clipped to 16 bits
    logic signed [16:0] scaled;
    assign scaled = comb3[22:6];

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            code   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= (phase == 7'd127);
            if (phase == 7'd127) begin
                delay1 <= integ3;
                delay2 <= comb1;
                delay3 <= comb2;
                if (scaled > 17'sd32767)
                    code <= 16'sh7fff;
                else if (scaled < -17'sd32768)
                    code <= 16'sh8000;
                else
                    code <= scaled[15:0];
            end
        end
    end

endmodule
