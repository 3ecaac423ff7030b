`timescale 1ns / 1ps

// d_cosim maps the first node of each bracketed vector to the msb, so the deck
// lists clk, rst_n, en, rep_out and then code[4] down to done in this order.
module ragtune_ctrl_cosim (
    input  wire [3:0] inputs,
    output wire [8:0] outputs
);

    wire [4:0] code;
    wire       rep_en;
    wire       rep_clamp;
    wire       bias_short;
    wire       done;

    ragtune_ctrl control (
        .clk        (inputs[3]),
        .rst_n      (inputs[2]),
        .en         (inputs[1]),
        .rep_out    (inputs[0]),
        .code       (code),
        .rep_en     (rep_en),
        .rep_clamp  (rep_clamp),
        .bias_short (bias_short),
        .done       (done)
    );

    assign outputs = {code, rep_en, rep_clamp, bias_short, done};

endmodule
