`timescale 1ns / 1ps

module ragtune_ctrl_tb;

    localparam real CLOCK_HALF = 31.25;
    localparam real LIMIT_NS   = 38000.0;
    localparam real WAIT_NS    = 60000.0;
    localparam real GLITCH_NS  = 20.0;
    localparam real RESTART_NS = 3500.0;
    localparam int  LATE_RELEASES = 3;
    localparam int  CODES      = 32;

    localparam int RUNNING    = 0;
    localparam int STUCK_LOW  = 1;
    localparam int STUCK_HIGH = 2;
    localparam int GLITCHY    = 3;
    localparam int DEAD       = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       rep_out;
    logic [4:0] code;
    logic       rep_en;
    logic       rep_clamp;
    logic       bias_short;
    logic       done;

    real     period [0:CODES-1];
    int      count_least [0:CODES-1];
    int      count_greatest [0:CODES-1];
    real     scale = 1.0;
    int      mode = RUNNING;
    int      dead_releases = 0;
    int      releases = 0;
    real     start_phase = 0.25;
    int      failures = 0;
    int      cases = 0;
    bit      checking = 1'b0;
    realtime en_rise = 0.0;
    realtime rep_en_rise = 0.0;
    logic    rep_model = 1'b0;
    int      seen_count [0:CODES-1];
    string   corner = "";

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
        $display("FAIL %s at %0.3f us: %s", corner, $realtime / 1000.0, message);
    endtask

    function automatic real half_period(input int setting);
        return 0.5 * scale * period[setting];
    endfunction

    // replica ring from the model's periods
    assign rep_out = (mode == STUCK_LOW)  ? 1'b0 :
                     (mode == STUCK_HIGH) ? 1'b1 : rep_model;

    initial begin
        forever begin
            rep_model = 1'b0;
            wait (rep_en === 1'b1 && rep_clamp === 1'b0);
            releases++;
            begin : ring
                real half;
                half = half_period(code);

                // no ring at all while the supply would still ramp
                if (releases <= dead_releases)
                    wait (rep_clamp !== 1'b0 || rep_en !== 1'b1);
                #(start_phase * 2.0 * half);

                // the first period after release runs long while the ring builds up
                rep_model = 1'b1;
                #(1.25 * half) rep_model = 1'b0;
                #(1.25 * half);

                // a dead replica gives the release kick and then decays
                if (mode == DEAD)
                    wait (rep_clamp !== 1'b0 || rep_en !== 1'b1);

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
        if (checking && en === 1'b1 && rst_n === 1'b1)
            fail("bias_short rose with en high");
    end

    always @(posedge clk) begin
        if (checking && done === 1'b1 && (rep_en !== 1'b0 || rep_clamp !== 1'b1))
            fail("replica left running after done");
    end

    // trial record
    always @(posedge clk) begin
        if (rst_n === 1'b1 && dut.state == 3'd3 && dut.trial_end && releases <= dead_releases) begin
            if (checking && !dut.no_edge)
                fail($sformatf("trial %0d at code %0d without a ring ended with count %0d", releases, code,
                               dut.measured));
        end else if (rst_n === 1'b1 && dut.state == 3'd3 && dut.trial_end) begin
            seen_count[code] = dut.measured;
            if (checking && (dut.measured < count_least[code] || dut.measured > count_greatest[code]))
                fail($sformatf("trial at code %0d counted %0d, the rule allows %0d to %0d", code, dut.measured,
                               count_least[code], count_greatest[code]));
            if (checking && (mode == RUNNING || mode == GLITCHY) && dut.measured == 9'd511)
                fail($sformatf("trial at code %0d cut at a period of %0.1f ns", code, 2.0 * half_period(code)));
            if ($test$plusargs("trials"))
                $display("    trial code %2d  count %3d  ideal %6.1f", code, dut.measured,
                         8.0 * 2.0 * half_period(code) / CLOCK_HALF);
        end
    end

    task automatic check_idle(input string name);
        if (code !== 5'd12 || rep_en !== 1'b0 || rep_clamp !== 1'b1 || bias_short !== 1'b1 || done !== 1'b0)
            fail($sformatf("%s: not idle (code=%b rep_en=%b rep_clamp=%b bias_short=%b done=%b)",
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
        releases = 0;
        repeat (4) @(posedge clk);
        #(11.0) en = 1'b1;
        en_rise = $realtime;
    endtask

    task automatic finish_case(input string name, input int least, input int greatest);
        realtime took;
        while (done !== 1'b1 && $realtime - en_rise < WAIT_NS)
            @(posedge clk);
        took = $realtime - en_rise;
        cases++;
        if (done !== 1'b1) begin
            fail($sformatf("%s: no done after %0.1f us", name, WAIT_NS / 1000.0));
        end else begin
            // each restart may add one clamp and one gap without an edge
            if (took > LIMIT_NS + dead_releases * RESTART_NS)
                fail($sformatf("%s: done after %0.2f us", name, took / 1000.0));
            check_measured(name);
            if (code < least || code > greatest)
                fail($sformatf("%s: code %0d, the rule allows %0d to %0d", name, code, least, greatest));
        end
        $display("case %-16s scale %8.5f  code %2d  allowed %2d to %2d  done %6.2f us", name, scale, code,
                 least, greatest, took / 1000.0);
        #(11.0) en = 1'b0;
        repeat (4) @(posedge clk);
        #(1.0) check_idle(name);
    endtask

    task automatic wait_release(input int trials);
        fork
            repeat (trials) @(negedge rep_clamp);
            #(WAIT_NS) fail($sformatf("fewer than %0d trials in %0.1f us", trials, WAIT_NS / 1000.0));
        join_any
        disable fork;
    endtask

    // en falls in the middle of a trial, then rises again
    task automatic drop_en(input string name, input int least, input int greatest);
        start_enable();
        wait_release(2);
        #(3.0 * half_period(code)) en = 1'b0;
        repeat (4) @(posedge clk);
        #(1.0) check_idle(name);
        #(1500.0);
        check_idle(name);
        start_enable();
        finish_case(name, least, greatest);
    endtask

    // reset in the middle of a count with en held high, then a fresh calibration
    task automatic reset_mid_count(input string name, input int least, input int greatest);
        start_enable();
        wait_release(1);
        #(11.0 * half_period(code) + 7.0) rst_n = 1'b0;
        #(1.0) check_idle(name);
        repeat (3) @(posedge clk);
        check_idle(name);
        #(13.0) rst_n = 1'b1;
        en_rise = $realtime;
        foreach (seen_count[setting])
            seen_count[setting] = -1;
        finish_case(name, least, greatest);
    endtask

    initial begin
        int    file;
        int    least;
        int    greatest;
        string path;
        logic [8*16-1:0] kind;
        string name;

        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "no +cases=FILE");
        void'($value$plusargs("corner=%s", corner));
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        for (int setting = 0; setting < CODES; setting++)
            if ($fscanf(file, "%f", period[setting]) != 1 || period[setting] <= 0.0)
                $fatal(1, "%s: no period for code %0d", path, setting);

        // reset
        repeat (3) @(posedge clk);
        #(5.0) rst_n = 1'b1;
        checking = 1'b1;
        repeat (2) @(posedge clk);
        check_idle("reset");

        while ($fscanf(file, "%s %s %f %d %d", kind, name, scale, least, greatest) == 5) begin
            for (int setting = 0; setting < CODES; setting++)
                if ($fscanf(file, "%d %d", count_least[setting], count_greatest[setting]) != 2)
                    $fatal(1, "%s: no count range for code %0d in case %0s", path, setting, name);
            mode = RUNNING;
            dead_releases = 0;
            start_phase = 0.05 + 0.9 * ((cases * 7) % 16) / 16.0;
            case (kind)
                "running": begin
                    start_enable();
                    finish_case(name, least, greatest);
                end
                "glitchy": begin
                    mode = GLITCHY;
                    start_enable();
                    finish_case(name, least, greatest);
                end
                "late": begin
                    dead_releases = LATE_RELEASES;
                    start_enable();
                    finish_case(name, least, greatest);
                end
                "dead": begin
                    mode = DEAD;
                    start_enable();
                    finish_case(name, least, greatest);
                end
                "stuck_low": begin
                    mode = STUCK_LOW;
                    start_enable();
                    finish_case(name, least, greatest);
                end
                "stuck_high": begin
                    mode = STUCK_HIGH;
                    start_enable();
                    finish_case(name, least, greatest);
                end
                "en_dropped":
                    drop_en(name, least, greatest);
                "reset_mid_count":
                    reset_mid_count(name, least, greatest);
                default:
                    $fatal(1, "%s: unknown case kind %s", path, kind);
            endcase
        end
        if (!$feof(file))
            $fatal(1, "%s: unreadable case after %0d", path, cases);
        $fclose(file);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
