`timescale 1ns / 1ps

// d_cosim maps the first node of each bracketed vector to the msb, so the deck lists clk, rst_n, en, rep_out,
// rep_amp and then code[4] down to done and rep_trim[2] down to rep_trim[0] in this order.
module ragtune_ctrl_cosim (
    input  wire [4:0]  inputs,
    output wire [11:0] outputs
);

    wire [4:0] code;
    wire       rep_en;
    wire       rep_clamp;
    wire       bias_short;
    wire       done;
    wire [2:0] rep_trim;

    ragtune_ctrl control (
        .clk        (inputs[4]),
        .rst_n      (inputs[3]),
        .en         (inputs[2]),
        .rep_out    (inputs[1]),
        .rep_amp    (inputs[0]),
        .code       (code),
        .rep_en     (rep_en),
        .rep_clamp  (rep_clamp),
        .bias_short (bias_short),
        .done       (done),
        .rep_trim   (rep_trim)
    );

    assign outputs = {code, rep_en, rep_clamp, bias_short, done, rep_trim};

endmodule
