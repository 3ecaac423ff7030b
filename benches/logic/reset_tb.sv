`timescale 1ns / 1ps

module reset_tb;

    localparam real CLOCK_HALF = 31.25;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       en = 1'bx;
    logic       rep_out = 1'bx;
    logic [4:0] code;
    logic       rep_en;
    logic       rep_clamp;
    logic       bias_short;
    logic       done;

    bit clock_running = 1'b0;
    bit scramble = 1'b0;
    bit ringing = 1'b0;
    int seed = 1234;
    int unknowns = 0;
    int wrong = 0;
    int checks = 0;

    ragtune_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (en),
        .rep_out    (rep_out),
        .code       (code),
        .rep_en     (rep_en),
        .rep_clamp  (rep_clamp),
        .bias_short (bias_short),
        .done       (done)
    );

    always #(CLOCK_HALF) begin
        if (clock_running)
            clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // unknown and toggling inputs
    function automatic logic any_level();
        case ($unsigned($random(seed)) % 4)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    always #(260.0) begin
        if (ringing)
            rep_out = (rep_out === 1'b1) ? 1'b0 : 1'b1;
    end

    always #(7.0) begin
        if (scramble) begin
            en = any_level();
            rep_out = any_level();
        end
    end

    task automatic check_outputs(input string name);
        checks++;
        if (^{code, rep_en, rep_clamp, bias_short, done} === 1'bx) begin
            unknowns++;
            $display("unknown in %s at %0.3f us: code=%b rep_en=%b rep_clamp=%b bias_short=%b done=%b",
                     name, $realtime / 1000.0, code, rep_en, rep_clamp, bias_short, done);
        end else if (code !== 5'd12 || rep_en !== 1'b0 || rep_clamp !== 1'b1 || bias_short !== 1'b1
                     || done !== 1'b0) begin
            wrong++;
            $display("not in reset in %s at %0.3f us", name, $realtime / 1000.0);
        end
    endtask

    task automatic hold_reset(input string name, input int clocks);
        for (int cycle = 0; cycle < clocks; cycle++) begin
            #(2.0 * CLOCK_HALF);
            check_outputs(name);
        end
    endtask

    // clean inputs, reset released, then en
    task automatic start_calibration();
        scramble = 1'b0;
        en = 1'b0;
        rep_out = 1'b0;
        #(13.0) rst_n = 1'b1;
        #(500.0) en = 1'b1;
    endtask

    initial begin
        // everything unknown, then reset with no clock
        #(200.0);
        rst_n = 1'b0;
        hold_reset("reset without clock", 4);

        // reset with the clock and the other inputs scrambled
        clock_running = 1'b1;
        scramble = 1'b1;
        hold_reset("reset with scrambled inputs", 40);

        // reset glitching to x and back while asserted
        rst_n = 1'bx;
        #(2.0 * CLOCK_HALF + 3.0) rst_n = 1'b0;
        hold_reset("reset after x", 10);

        // reset during a calibration
        start_calibration();
        ringing = 1'b1;
        #(9000.0);
        ringing = 1'b0;
        if (rep_en !== 1'b1)
            $display("note: calibration not running before reset (rep_en=%b)", rep_en);
        scramble = 1'b1;
        #(17.0) rst_n = 1'b0;
        hold_reset("reset during calibration", 20);

        // reset after done, inputs unknown
        start_calibration();
        #(50000.0);
        if (done !== 1'b1)
            $display("note: no done before reset (done=%b)", done);
        en = 1'bx;
        rep_out = 1'bx;
        #(23.0) rst_n = 1'b0;
        hold_reset("reset after done", 20);

        $display("checks = %0d", checks);
        $display("reset_wrong = %0d", wrong);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
