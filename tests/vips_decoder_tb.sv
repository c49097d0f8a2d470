// Self-checking testbench of the interpolator decoder over all 128 inputs
`timescale 1ns / 1ps

module vips_decoder_tb;

    localparam real STEP_DEG = 11.25;
    localparam real PI = 3.14159265358979;

    logic [4:0]  phase;
    logic [1:0]  mag;
    logic        i_sign, q_sign;
    logic [32:0] i_sel, q_sel;

    integer failures = 0;
    integer checked = 0;

    vips_decoder dut (
        .phase(phase), .mag(mag),
        .i_sign(i_sign), .i_sel(i_sel),
        .q_sign(q_sign), .q_sel(q_sel)
    );

    // expected select line of one weight, from the weight itself
    // A weight within 1e-9 of zero is the centre tap. Otherwise its level j is the nearest
    // multiple of 11.25 deg whose cosine matches the weight's size.
    function automatic integer expected_line(input real weight, input integer magnitude);
        real size;
        integer level;
        begin
            size = weight < 0 ? -weight : weight;
            if (size < 1e-9) begin
                expected_line = 0;
            end else begin
                if (size > 1.0)
                    size = 1.0;
                level = $rtoi($acos(size) * 180.0 / PI / STEP_DEG + 0.5);
                expected_line = 1 + 8 * magnitude + level;
            end
        end
    endfunction

    task automatic check_path(input string path, input real weight, input logic sign,
                              input logic [32:0] sel);
        logic [32:0] want;
        logic        want_sign;
        begin
            want = '0;
            want[expected_line(weight, mag)] = 1'b1;
            want_sign = weight < -1e-9;
            if ((^{sign, sel}) === 1'bx) begin
                $display("FAIL phase %0d mag %0d %s: unknown output sign %b sel %b", phase, mag, path, sign, sel);
                failures = failures + 1;
            end else if (sel !== want || sign !== want_sign) begin
                $display("FAIL phase %0d mag %0d %s: sign %b sel %b, expected sign %b sel %b",
                         phase, mag, path, sign, sel, want_sign, want);
                failures = failures + 1;
            end
        end
    endtask

    initial begin
        for (integer m = 0; m < 4; m = m + 1) begin
            for (integer k = 0; k < 32; k = k + 1) begin
                phase = k[4:0];
                mag = m[1:0];
                #1;
                check_path("i", $cos(k * STEP_DEG * PI / 180.0), i_sign, i_sel);
                check_path("q", $sin(k * STEP_DEG * PI / 180.0), q_sign, q_sel);
                checked = checked + 1;
            end
        end

        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
