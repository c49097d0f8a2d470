// Weight of one interpolator path from its phase state and magnitude level.
// The phase state k stands for cos(k * 11.25 deg), so the level folds k onto 0..8 by the
// symmetry of |cos| and the sign marks the half-turn where the cosine is negative. Level 8 is a
// zero weight and takes the string's centre tap (sel[0]) at every magnitude, while every other
// level selects one tap pair, sel[1 + 8 * mag + level].
module vips_weight (
    input  logic [4:0]  phase,
    input  logic [1:0]  mag,
    output logic        sign,
    output logic [32:0] sel
);

    logic [3:0] half;
    logic [3:0] level;
    logic [5:0] line;

    assign half = phase[3:0];
    assign level = half[3] ? 4'(5'd16 - {1'b0, half}) : half;

    // exactly zero at phase 8 and 24, so those carry no sign
    assign sign = (phase > 5'd8) && (phase < 5'd24);

    assign line = 6'd1 + {1'b0, mag, 3'b000} + {3'b000, level[2:0]};
    assign sel = (level == 4'd8) ? 33'd1 : 33'd1 << line;

endmodule

// State table of the vector interpolator: both path weights from one phase state.
// The Q path's weight is sin(theta) = cos(theta - 90 deg), so its instance sees the phase state
// less 8, wrapped modulo 32 by the 5-bit sum.
module vips_decoder (
    input  logic [4:0]  phase,
    input  logic [1:0]  mag,
    output logic        i_sign,
    output logic [32:0] i_sel,
    output logic        q_sign,
    output logic [32:0] q_sel
);

    logic [4:0] q_phase;

    assign q_phase = phase - 5'd8;

    vips_weight i_weight (.phase(phase), .mag(mag), .sign(i_sign), .sel(i_sel));
    vips_weight q_weight (.phase(q_phase), .mag(mag), .sign(q_sign), .sel(q_sel));

endmodule
