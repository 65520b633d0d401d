// =============================================================================
// mountfold_logic_tb.sv  encoder and READY against a reference model
// =============================================================================

`timescale 1ps / 1ps

module mountfold_logic_tb;

    // -------------------------------------------------------------------------
    // Timing, in ps
    // -------------------------------------------------------------------------
    localparam longint PERIOD     = 100_000;
    localparam longint FIRST_EDGE = 50_000;
    localparam longint D_RESET    = 1_500;    // P1 clears D after CLK rises
    localparam longint D_DECIDE   = 2_000;    // LATCH sets D after CLK falls

    // checks after each edge, a variable because Icarus has no array parameters
    longint sample_points [3] = '{10_000, 60_000, 99_900};

    // Recovery of sky130_fd_sc_hd__dfrtp_1 (RESET_B rising before CLK rising),
    // the largest entry of its table in sky130_fd_sc_hd__ss_100C_1v60.lib,
    // at a 0.01 ns CLK and a 5 ns RESET_B transition. At the stage's 0.5 ns
    // edges the table gives about -0.45 ns, so this window is wide.
    localparam longint RECOVERY = 1_423;

    logic       clk = 1'b0;
    logic       pd  = 1'b0;
    logic [7:0] d   = 8'd0;
    logic [3:0] code;
    logic       ready;

    mountfold_logic dut (
        .clk   (clk),
        .pd    (pd),
        .d     (d),
        .code  (code),
        .ready (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Failures
    // -------------------------------------------------------------------------
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("fail: %s", message);
    endtask

    function automatic string ns(input longint time_ps);
        return $sformatf("%0.3f ns", real'(time_ps) / 1000.0);
    endfunction

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------
    // CODE after a CLK rising edge is the number of comparators high at it.
    function automatic logic [3:0] expected_code(input logic [7:0] bits);
        return 4'($countones(bits));
    endfunction

    function automatic longint edge_time(input longint index);
        return FIRST_EDGE + index * PERIOD;
    endfunction

    // an edge at the same instant as the PD fall counts as after it
    function automatic longint first_edge(input longint fall);
        if (fall <= FIRST_EDGE) return 0;
        return (fall - FIRST_EDGE + PERIOD - 1) / PERIOD;
    endfunction

    function automatic longint lead(input longint fall);
        return edge_time(first_edge(fall)) - fall;
    endfunction

    // READY rises on the 8th edge after PD falls, or on the 9th when PD falls
    // within the recovery time of the first. The RTL has no recovery time and
    // counts every edge that PD precedes, so inside the window the bench only
    // checks that READY comes on one of the two.
    function automatic longint earliest_ready(input longint fall);
        return edge_time(first_edge(fall) + 7);
    endfunction

    function automatic longint latest_ready(input longint fall);
        return edge_time(first_edge(fall) + (lead(fall) < RECOVERY ? 8 : 7));
    endfunction

    // -------------------------------------------------------------------------
    // Comparator patterns
    // -------------------------------------------------------------------------
    // Every thermometer code, alone, with one bubble and with two, a bubble
    // being one comparator read inverted.
    logic [7:0] patterns [$];
    string      names    [$];
    int         checked  [$];

    initial begin
        for (int level = 0; level <= 8; level++) begin
            logic [7:0] base;
            base = 8'((9'd1 << level) - 9'd1);
            patterns.push_back(base);
            names.push_back($sformatf("code %0d", level));
            checked.push_back(0);
            for (int first = 0; first < 8; first++) begin
                patterns.push_back(base ^ (8'd1 << first));
                names.push_back($sformatf("code %0d, bubble at %0d", level, first));
                checked.push_back(0);
            end
            for (int first = 0; first < 8; first++)
                for (int second = first + 1; second < 8; second++) begin
                    patterns.push_back(base ^ (8'd1 << first) ^ (8'd1 << second));
                    names.push_back($sformatf("code %0d, bubbles at %0d and %0d",
                                              level, first, second));
                    checked.push_back(0);
                end
        end
    end

    // D follows the comparators: cleared in P1, decided after CLK falls
    int pattern_index = 0;
    int next_index    = 0;

    initial forever begin
        @(negedge clk);
        #(D_DECIDE);
        d             = patterns[next_index];
        pattern_index = next_index;
        next_index    = (next_index + 1) % patterns.size();
        @(posedge clk);
        #(D_RESET);
        d             = 8'd0;
    end

    // -------------------------------------------------------------------------
    // PD history
    // -------------------------------------------------------------------------
    bit     armed          = 1'b0;
    longint pd_change      = -1;
    longint fall_time      = 0;
    bit     ready_reported = 1'b0;
    int     releases       = 0;

    // PD and its history change together, so that a check in the same time
    // step sees both old or both new
    task automatic drive_pd(input logic level);
        pd_change = $time;
        if (level) begin
            armed = 1'b1;
        end else begin
            fall_time      = $time;
            ready_reported = 1'b0;
            releases++;
        end
        pd = level;
    endtask

    function automatic string release_case();
        return $sformatf("PD fell %s before an edge", ns(lead(fall_time)));
    endfunction

    // -------------------------------------------------------------------------
    // READY checks
    // -------------------------------------------------------------------------
    logic ready_last;
    int   rises = 0;

    always @(posedge pd) begin
        #1;
        if (ready !== 1'b0) fail($sformatf("READY %b just after PD rose at %s", ready, ns($time - 1)));
    end

    always @(ready) begin
        if (armed && pd !== 1'b0) begin
            if (ready !== 1'b0) fail($sformatf("READY went %b with PD high at %s", ready, ns($time)));
        end else if (armed) begin
            if (ready_last === 1'b1) begin
                fail($sformatf("READY fell to %b with PD low at %s, %s", ready, ns($time), release_case()));
            end else if (ready === 1'b1) begin
                rises++;
                if ($time != earliest_ready(fall_time) && $time != latest_ready(fall_time))
                    fail($sformatf("READY rose at %s, on edge %0.3f after PD fell, %s",
                                   ns($time), real'($time - edge_time(first_edge(fall_time))) / PERIOD + 1.0,
                                   release_case()));
            end else if (ready !== 1'b0) begin
                fail($sformatf("READY went %b with PD low at %s", ready, ns($time)));
            end
        end
        ready_last = ready;
    end

    // -------------------------------------------------------------------------
    // Cycle checks
    // -------------------------------------------------------------------------
    initial forever begin
        longint     edge_at;
        logic [7:0] sampled;
        int         index;
        bit         held;
        longint     elapsed;

        @(posedge clk);
        edge_at = $time;
        sampled = d;
        index   = pattern_index;
        held    = 1'b1;
        elapsed = 0;

        foreach (sample_points[point]) begin
            #(sample_points[point] - elapsed);
            elapsed = sample_points[point];
            if (!armed || pd_change == $time) begin
                held = 1'b0;
                continue;
            end

            if (pd !== 1'b0) begin
                held = 1'b0;
                if (ready !== 1'b0) fail($sformatf("READY %b with PD high at %s", ready, ns($time)));
                continue;
            end

            // PD low through the edge and since, outside the recovery window
            if (fall_time > edge_at - RECOVERY) begin
                held = 1'b0;
            end else if (code !== expected_code(sampled)) begin
                held = 1'b0;
                fail($sformatf("CODE %0d, expected %0d for D %b (%s) at %s, %s after the edge",
                               code, expected_code(sampled), sampled, names[index],
                               ns($time), ns($time - edge_at)));
            end

            if (!ready_reported && $time > latest_ready(fall_time) && ready !== 1'b1) begin
                ready_reported = 1'b1;
                fail($sformatf("READY %b at %s, past its last edge %s, %s",
                               ready, ns($time), ns(latest_ready(fall_time)), release_case()));
            end
        end

        if (held && sampled === patterns[index]) checked[index]++;
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    // PD released at lead ps before a CLK rising edge, then held low for
    // cycles edges counted from that one.
    task automatic release_before_edge(input longint lead_ps, input int cycles);
        @(posedge clk);
        #(PERIOD - lead_ps);
        drive_pd(1'b0);
        repeat (cycles) @(posedge clk);
    endtask

    task automatic raise_after_edge(input longint offset, input int cycles);
        @(posedge clk);
        #(offset);
        drive_pd(1'b1);
        repeat (cycles) @(posedge clk);
    endtask

    // leads in ps; 99_999 is PD falling 1 ps after an edge
    longint close_leads [13] = '{1, 2, 10, 100, 500, RECOVERY - 1, RECOVERY, RECOVERY + 1,
                                 1_500, 99_500, 99_900, 99_990, 99_999};

    longint leads [$];

    initial begin
        // an asynchronous reset acts on an edge, so PD starts low and rises
        #10_000;
        drive_pd(1'b1);
        repeat (3) @(posedge clk);

        // every pattern, PD low throughout
        release_before_edge(30_000, patterns.size() + 12);

        // PD released at every phase of CLK, and close to an edge
        for (longint step = 0; step < PERIOD; step += 1_000) leads.push_back(step);
        foreach (close_leads[point]) leads.push_back(close_leads[point]);

        foreach (leads[point]) begin
            raise_after_edge(PERIOD - 1 - leads[point] % PERIOD, 3);
            release_before_edge(leads[point], 12);
        end

        // PD pulses before and after READY
        raise_after_edge(40_000, 2);
        release_before_edge(60_000, 4);
        raise_after_edge(30_000, 0);
        #2_000 drive_pd(1'b0);
        repeat (12) @(posedge clk);
        #30_000 drive_pd(1'b1);
        #1 drive_pd(1'b0);
        repeat (12) @(posedge clk);

        // report
        foreach (checked[index])
            if (checked[index] == 0) fail($sformatf("D %b (%s) never checked", patterns[index], names[index]));
        $display("patterns: %0d, PD releases: %0d, READY rises: %0d", patterns.size(), releases, rises);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
