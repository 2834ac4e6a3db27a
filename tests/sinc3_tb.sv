`timescale 1ns/1ps

module sinc3_tb;

    localparam real PERIOD = 488.28125;
    localparam real BS_DELAY = 40.0;
    localparam int MAX_BITS = 1 << 15;
    localparam int MAX_CODES = MAX_BITS / 128;
    localparam int RESET_CYCLES = 4;
    localparam int POISON_CYCLES = 64;
    localparam int REPORTED = 10;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bs = 1'bx;
    logic signed [15:0] code;
    logic valid;

    sinc3 dut (
        .clk   (clk),
        .rst_n (rst_n),
        .bs    (bs),
        .code  (code),
        .valid (valid)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // case data
    string case_dir;
    string case_name;
    logic bits [MAX_BITS];
    logic signed [15:0] expected [MAX_CODES];
    int bit_count;
    int code_count;

    int failures = 0;
    int unknown_outputs = 0;
    int codes_seen;
    int case_failures;
    bit armed = 1'b0;
    bit checking = 1'b0;

    // outputs are sampled mid-cycle, from the first rising edge in reset on
    always @(negedge clk) begin
        if (armed && ($isunknown(code) || $isunknown(valid)))
            unknown_outputs++;

        if (checking && valid !== 1'b0) begin
            if (codes_seen >= code_count) begin
                failures++;
                case_failures++;
                if (case_failures <= REPORTED)
                    $display("%s: extra code %0d (valid %b) after the last expected one", case_name, code, valid);
            end else if (valid !== 1'b1 || code !== expected[codes_seen]) begin
                failures++;
                case_failures++;
                if (case_failures <= REPORTED)
                    $display("%s: code %0d reads %0d (valid %b), expected %0d",
                             case_name, codes_seen, code, valid, expected[codes_seen]);
            end
            codes_seen++;
        end
    end

    initial begin
        @(posedge clk);
        armed = 1'b1;
    end

    task automatic load_case(input string name);
        string path;
        int fd;
        int c;
        int value;

        path = {case_dir, "/sinc3_", name, ".txt"};
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot read case file %s", path);

        // comment lines at the top
        c = $fgetc(fd);
        while (c == "#") begin
            while (c != "\n" && c != -1)
                c = $fgetc(fd);
            c = $fgetc(fd);
        end
        void'($ungetc(c, fd));

        if ($fscanf(fd, "%d %d", bit_count, code_count) != 2)
            $fatal(1, "%s: no bit and code counts", path);
        if (bit_count < 1 || bit_count > MAX_BITS || code_count != bit_count / 128)
            $fatal(1, "%s: %0d bits and %0d codes do not fit the bench", path, bit_count, code_count);

        for (int m = 0; m < bit_count; m++) begin
            if ($fscanf(fd, "%d", value) != 1 || (value != 0 && value != 1))
                $fatal(1, "%s: bit %0d is missing or not 0 or 1", path, m);
            bits[m] = value[0];
        end
        for (int k = 0; k < code_count; k++) begin
            if ($fscanf(fd, "%d", value) != 1 || value < -32768 || value > 32767)
                $fatal(1, "%s: code %0d is missing or out of range", path, k);
            expected[k] = value;
        end
        if ($fscanf(fd, "%d", value) == 1)
            $fatal(1, "%s: more values than its counts say", path);
        $fclose(fd);
    endtask

    task automatic next_cycle();
        @(posedge clk);
        #(BS_DELAY);
    endtask

    // Reset with BS unknown, run with BS unknown so that the integrators hold X
    // but no code is due yet, then reset again. Only reset can clear them.
    task automatic reset_dut();
        next_cycle();
        rst_n = 1'b0;
        bs = 1'bx;
        repeat (RESET_CYCLES) next_cycle();

        rst_n = 1'b1;
        repeat (POISON_CYCLES) next_cycle();

        rst_n = 1'b0;
        repeat (RESET_CYCLES) next_cycle();
        for (int i = 0; i < RESET_CYCLES; i++) begin
            bs = i[0];
            next_cycle();
        end
    endtask

    task automatic run_case(input string name);
        case_name = name;
        load_case(name);
        reset_dut();

        // bit 0 goes out with the release and is sampled at the next falling edge
        codes_seen = 0;
        case_failures = 0;
        checking = 1'b1;
        rst_n = 1'b1;
        for (int m = 0; m < bit_count; m++) begin
            bs = bits[m];
            next_cycle();
        end
        @(negedge clk);
        #1;
        checking = 1'b0;

        if (codes_seen < code_count) begin
            failures += code_count - codes_seen;
            $display("%s: %0d of %0d codes came out", name, codes_seen, code_count);
        end
        $display("%s: %0d bits, %0d codes, %0d wrong", name, bit_count, code_count,
                 case_failures + code_count - codes_seen);
    endtask

    initial begin
        if (!$value$plusargs("cases=%s", case_dir))
            case_dir = "tests/cases";

        run_case("sine");
        run_case("dc_pos");
        run_case("dc_neg");
        run_case("dc_zero");
        run_case("hold_ones");
        run_case("hold_zeros");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
