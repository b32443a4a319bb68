// trim_sar behind one input and one output vector, for d_cosim
`timescale 1ns / 1ns

module trim_sar_cosim (
    input  logic [4:0] from_bench,
    output logic [6:0] to_bench
);

    trim_sar search (
        .clk(from_bench[4]),
        .rst_n(from_bench[3]),
        .start(from_bench[2]),
        .tone(from_bench[1]),
        .sign(from_bench[0]),
        .code(to_bench[6:2]),
        .done(to_bench[1]),
        .error(to_bench[0])
    );

endmodule
