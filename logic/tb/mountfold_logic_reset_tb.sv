// =============================================================================
// mountfold_logic_reset_tb.sv  unknown outputs from power-up through wake-up
// =============================================================================

`timescale 1ps / 1ps

module mountfold_logic_reset_tb;

    // -------------------------------------------------------------------------
    // Timing, in ps
    // -------------------------------------------------------------------------
    localparam longint PERIOD           = 100_000;
    localparam longint FIRST_EDGE       = 50_000;
    localparam longint PD_RISE          = 20_000;
    localparam int     PD_EDGES         = 5;         // edges with PD high
    localparam longint PD_FALL          = FIRST_EDGE + PD_EDGES * PERIOD - 30_000;
    localparam int     CYCLES           = PD_EDGES + 16;
    localparam longint STEP             = 1_000;
    localparam longint COMPARATOR_RESET = 1_000;

    // registers start unknown, and so does D until PD sets the comparators
    logic       clk = 1'b0;
    logic       pd  = 1'b0;
    logic [7:0] d;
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
    // Unknowns, flagged by cycle
    // -------------------------------------------------------------------------
    // Cycle 0 runs from PD rising to the first edge, cycle n from edge n.
    bit code_unknown  [0:CYCLES];
    bit ready_unknown [0:CYCLES];
    bit watching = 1'b0;

    function automatic int cycle(input longint now);
        if (now < FIRST_EDGE) return 0;
        return int'((now - FIRST_EDGE) / PERIOD) + 1;
    endfunction

    task automatic look;
        if (!watching) return;
        if ($isunknown(code))  code_unknown[cycle($time)]  = 1'b1;
        if ($isunknown(ready)) ready_unknown[cycle($time)] = 1'b1;
    endtask

    always @(code or ready) look();

    initial begin
        #(PD_RISE + 1);
        watching = 1'b1;
        forever begin
            look();
            #(STEP);
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    function automatic logic [7:0] thermometer(input int level);
        return 8'((9'd1 << level) - 9'd1);
    endfunction

    initial begin
        // the test means nothing unless the outputs start unknown
        #(PD_RISE / 2);
        if (!$isunknown(code) || !$isunknown(ready))
            $fatal(1, "CODE %b and READY %b known before PD rose", code, ready);

        // an asynchronous reset acts on an edge, so PD starts low and rises
        #(PD_RISE - PD_RISE / 2);
        pd = 1'b1;

        // the comparators take a while to clear D, so the reset sees it unknown
        #(COMPARATOR_RESET);
        d = 8'd0;

        #(PD_FALL - PD_RISE - COMPARATOR_RESET);
        pd = 1'b0;
        for (int level = 0; ; level = (level + 1) % 9) begin
            @(negedge clk);
            #2_000 d = thermometer(level);
            @(posedge clk);
            #1_500 d = 8'd0;
        end
    end

    // -------------------------------------------------------------------------
    // Report
    // -------------------------------------------------------------------------
    int unknowns = 0;

    initial begin
        #(FIRST_EDGE + CYCLES * PERIOD - 1);
        for (int index = 0; index <= CYCLES; index++) begin
            string phase;
            if (index < PD_EDGES)       phase = "PD high";
            else if (index == PD_EDGES) phase = "PD falls";
            else                        phase = $sformatf("edge %0d after PD fell", index - PD_EDGES);
            if (code_unknown[index]) begin
                unknowns++;
                $display("unknown: CODE in cycle %0d (%s)", index, phase);
            end
            if (ready_unknown[index]) begin
                unknowns++;
                $display("unknown: READY in cycle %0d (%s)", index, phase);
            end
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
