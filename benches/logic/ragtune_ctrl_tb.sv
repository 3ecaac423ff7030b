`timescale 1ns / 1ps

module ragtune_ctrl_tb;

    localparam real CLOCK_HALF  = 31.25;
    localparam real TARGET      = 128.0;
    localparam real LIMIT_NS    = 40000.0;
    localparam real WAIT_NS     = 60000.0;
    localparam real GLITCH_NS   = 20.0;

    localparam int RUNNING    = 0;
    localparam int STUCK_LOW  = 1;
    localparam int STUCK_HIGH = 2;
    localparam int GLITCHY    = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       rep_out;
    logic [4:0] code;
    logic       rep_en;
    logic       rep_clamp;
    logic       bias_short;
    logic       done;

    int      mode = RUNNING;
    real     f0 = 2.0;
    real     start_phase = 0.25;
    int      failures = 0;
    int      cases = 0;
    bit      checking = 1'b0;
    bit      show_trials = 1'b0;
    realtime en_rise = 0.0;
    realtime rep_en_rise = 0.0;
    logic    rep_model = 1'b0;
    int      seen_count [0:31];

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

    always #(CLOCK_HALF) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    // behavioural replica
    function automatic real replica_mhz(input int setting);
        return f0 * ((18.0 + setting) / 30.0) ** 0.9;
    endfunction

    function automatic real ideal_count(input int setting);
        return 8000.0 / replica_mhz(setting) / CLOCK_HALF;
    endfunction

    function automatic real f0_for_count(input int setting, input real count);
        return 256.0 / count / (((18.0 + setting) / 30.0) ** 0.9);
    endfunction

    // places the target exactly halfway by count between two codes
    function automatic real f0_halfway(input int lower);
        real ratio;
        ratio = ((19.0 + lower) / (18.0 + lower)) ** 0.9;
        return f0_for_count(lower, 2.0 * TARGET * ratio / (1.0 + ratio));
    endfunction

    assign rep_out = (mode == STUCK_LOW)  ? 1'b0 :
                     (mode == STUCK_HIGH) ? 1'b1 : rep_model;

    initial begin
        forever begin
            rep_model = 1'b0;
            wait (rep_en === 1'b1 && rep_clamp === 1'b0);
            begin : ring
                real half;
                half = 500.0 / replica_mhz(code);
                #(start_phase * 2.0 * half);

                // the first period after release runs long while the ring builds up
                rep_model = 1'b1;
                #(1.25 * half) rep_model = 1'b0;
                #(1.25 * half);

                forever begin
                    if (mode == GLITCHY) begin
                        rep_model = 1'b1;
                        #(GLITCH_NS) rep_model = 1'b0;
                        #(GLITCH_NS) rep_model = 1'b1;
                        #(half - 2.0 * GLITCH_NS) rep_model = 1'b0;
                        #(GLITCH_NS) rep_model = 1'b1;
                        #(GLITCH_NS) rep_model = 1'b0;
                        #(half - 2.0 * GLITCH_NS);
                    end else begin
                        rep_model = 1'b1;
                        #(half) rep_model = 1'b0;
                        #(half);
                    end
                end
            end
        end
    end

    always @(posedge rep_clamp or negedge rep_en)
        disable ring;

    // output monitors
    always @(clk) begin
        if (checking && ^{code, rep_en, rep_clamp, bias_short, done} === 1'bx)
            fail($sformatf("unknown output code=%b rep_en=%b rep_clamp=%b bias_short=%b done=%b",
                           code, rep_en, rep_clamp, bias_short, done));
    end

    always @(posedge rep_en)
        rep_en_rise = $realtime;

    always @(negedge rep_clamp) begin
        if (checking && rep_en !== 1'b1)
            fail("clamp released with the replica off");
        if (checking && $realtime - rep_en_rise < 1000.0)
            fail($sformatf("clamp released %0.1f ns after rep_en", $realtime - rep_en_rise));
    end

    always @(negedge bias_short) begin
        if (checking && $realtime - en_rise < 1000.0)
            fail($sformatf("bias_short fell %0.1f ns after en", $realtime - en_rise));
    end

    always @(posedge bias_short) begin
        if (checking && en === 1'b1)
            fail("bias_short rose with en high");
    end

    always @(posedge clk) begin
        if (checking && done === 1'b1 && (rep_en !== 1'b0 || rep_clamp !== 1'b1))
            fail("replica left running after done");
    end

    // trial record
    always @(posedge clk) begin
        if (dut.state == 3'd3 && dut.trial_end) begin
            seen_count[code] = dut.measured;
            if (checking && (mode == RUNNING || mode == GLITCHY) && dut.measured == 9'd511)
                fail($sformatf("trial at code %0d cut at %0.2f MHz", code, replica_mhz(code)));
            if (show_trials)
                $display("    trial code %2d  count %3d  ideal %6.1f  %0s", code, dut.measured,
                         ideal_count(code), dut.slow ? "slow" : "fast");
        end
    end

    // reference decision
    function automatic int rule_code();
        int  slow_code;
        real below;
        real above;
        slow_code = -1;
        for (int setting = 31; setting >= 0; setting--) begin
            if (slow_code < 0 && ideal_count(setting) > TARGET)
                slow_code = setting;
        end
        if (slow_code == 31)
            return 31;
        if (slow_code < 0)
            slow_code = 0;
        above = ideal_count(slow_code) - TARGET;
        below = TARGET - ideal_count(slow_code + 1);
        return (below <= above) ? slow_code + 1 : slow_code;
    endfunction

    function automatic real distance(input int setting);
        real offset;
        offset = ideal_count(setting) - TARGET;
        return (offset < 0.0) ? -offset : offset;
    endfunction

    task automatic check_idle(input string name);
        if (code !== 5'd12 || rep_en !== 1'b0 || rep_clamp !== 1'b1 || bias_short !== 1'b1 || done !== 1'b0)
            fail($sformatf("%s: not idle with en low (code=%b rep_en=%b rep_clamp=%b bias_short=%b done=%b)",
                           name, code, rep_en, rep_clamp, bias_short, done));
    endtask

    // the nearer of two neighbours by the counts the controller measured itself
    task automatic check_measured(input string name);
        int taken;
        taken = code;
        if (taken > 0 && seen_count[taken] >= 0 && seen_count[taken - 1] > 128 && seen_count[taken] <= 128
                && 128 - seen_count[taken] > seen_count[taken - 1] - 128)
            fail($sformatf("%s: %0d taken with counts %0d and %0d", name, taken, seen_count[taken - 1],
                           seen_count[taken]));
        if (taken < 31 && seen_count[taken + 1] >= 0 && seen_count[taken] > 128 && seen_count[taken + 1] <= 128
                && 128 - seen_count[taken + 1] <= seen_count[taken] - 128)
            fail($sformatf("%s: %0d taken with counts %0d and %0d", name, taken, seen_count[taken],
                           seen_count[taken + 1]));
    endtask

    task automatic start_enable();
        foreach (seen_count[setting])
            seen_count[setting] = -1;
        repeat (4) @(posedge clk);
        #(11.0) en = 1'b1;
        en_rise = $realtime;
    endtask

    task automatic finish_case(input string name, input int expected, input bit near_tie_allowed,
                               input bit limit_applies = 1'b1);
        realtime took;
        while (done !== 1'b1 && $realtime - en_rise < WAIT_NS)
            @(posedge clk);
        took = $realtime - en_rise;
        cases++;
        if (done !== 1'b1) begin
            fail($sformatf("%s: no done after %0.1f us", name, WAIT_NS / 1000.0));
        end else begin
            if (limit_applies && took > LIMIT_NS)
                fail($sformatf("%s: done after %0.2f us", name, took / 1000.0));
            check_measured(name);
            if (code != expected) begin
                // a near tie can fall either way by the count quantisation of each trial
                if (near_tie_allowed && distance(code) <= distance(expected) + 2.0)
                    $display("note %s: near tie, %0d taken for %0d", name, code, expected);
                else
                    fail($sformatf("%s: code %0d, expected %0d", name, code, expected));
            end
        end
        $display("case %-22s f0 %6.3f MHz  code %2d  expected %2d  done %6.2f us", name, f0, code,
                 expected, took / 1000.0);
        #(11.0) en = 1'b0;
        repeat (4) @(posedge clk);
        #(1.0) check_idle(name);
    endtask

    task automatic calibrate(input string name, input real base_mhz, input real phase);
        f0 = base_mhz;
        mode = RUNNING;
        start_phase = phase;
        start_enable();
        finish_case(name, rule_code(), 1'b1);
    endtask

    task automatic calibrate_faulty(input string name, input int fault, input int expected);
        f0 = 2.0;
        mode = fault;
        start_phase = 0.3;
        start_enable();
        finish_case(name, expected, 1'b0);
        mode = RUNNING;
    endtask

    initial begin
        if ($test$plusargs("trials"))
            show_trials = 1'b1;

        // reset
        repeat (3) @(posedge clk);
        #(5.0) rst_n = 1'b1;
        checking = 1'b1;
        repeat (2) @(posedge clk);
        check_idle("reset");

        // ends of the range
        calibrate("code 0, floor", f0_for_count(0, 125.0), 0.20);
        calibrate("code 0", f0_for_count(0, 129.5), 0.35);
        calibrate("code 1", f0_for_count(1, 126.5), 0.10);
        calibrate("code 30", f0_for_count(30, 128.0), 0.40);
        calibrate("code 31", f0_for_count(31, 128.0), 0.15);
        calibrate("code 31, ceiling", f0_for_count(31, 134.0), 0.25);
        calibrate("nominal", 2.0, 0.30);

        // halfway by count
        calibrate("halfway 12/13", f0_halfway(12), 0.20);
        calibrate("halfway 0/1", f0_halfway(0), 0.45);
        calibrate("halfway 27/28", f0_halfway(27), 0.05);

        // sweep across the range
        for (int step = 0; step < 16; step++)
            calibrate($sformatf("sweep %0d", step), 1.25 + 0.125 * step, 0.05 + 0.06 * step);

        // replica below range, 0.9 MHz at the first trial, slower than the limit allows
        f0 = 0.9 / ((34.0 / 30.0) ** 0.9);
        start_phase = 0.95;
        start_enable();
        finish_case("0.9 MHz at code 16", rule_code(), 1'b1, 1'b0);

        // faulty replica
        calibrate_faulty("stuck low", STUCK_LOW, 31);
        calibrate_faulty("stuck high", STUCK_HIGH, 31);

        f0 = f0_for_count(9, 127.0);
        mode = GLITCHY;
        start_phase = 0.3;
        start_enable();
        finish_case("glitch at code 9", rule_code(), 1'b1);
        f0 = 2.9;
        start_enable();
        finish_case("glitch at 2.9 MHz", rule_code(), 1'b1);
        mode = RUNNING;

        // en falls during the search, then rises again
        f0 = f0_for_count(21, 127.0);
        start_phase = 0.2;
        start_enable();
        #(12000.0) en = 1'b0;
        repeat (4) @(posedge clk);
        #(1.0) check_idle("en dropped");
        #(1500.0);
        check_idle("en dropped");
        start_enable();
        finish_case("en restarted", rule_code(), 1'b1);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
