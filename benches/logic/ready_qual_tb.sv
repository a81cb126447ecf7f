// Ready qualifier testbench

`timescale 1ns/1ps

module ready_qual_tb;

    localparam integer RANDOM_CYCLES = 50000;
    localparam integer WATCHDOG_CYCLES = 60000;

    logic clk = 1'b0;
    logic pd;
    logic comp;
    wire  ready;
    logic pd_seen = 1'b0;
    logic random_phase = 1'b0;
    integer failures = 0;
    integer unknown_outputs = 0;
    integer gated_edges = 0;
    integer checks = 0;
    integer ready_rises = 0;
    integer pd_pulses = 0;
    integer comp_dips = 0;
    integer clock_count = 0;
    realtime last_rise = 0.0;
    integer cycles;
    integer random_end;
    integer seed = 7;
    integer comp_seed = 11;
    integer pd_seed = 13;

    ready_qual dut (.CLK(clk), .PD(pd), .COMP(comp), .READY(ready));

    always #10 clk = ~clk;

    // Reference model
    // A gated edge is a rising edge of CLK with PD low, and also the fall of
    // PD while CLK is high, because the pin gate is a plain AND. READY is high
    // once COMP was sampled high at the 32 gated edges before the last two,
    // with no PD since.
    wire model_clock = clk && !pd;
    logic [33:0] comp_history;
    wire  model_ready = &comp_history[33:2];

    always @(posedge model_clock or posedge pd)
        if (pd)
            comp_history <= '0;
        else
            comp_history <= {comp_history[32:0], comp};

    // Watch READY once power-down has been seen
    always @(posedge pd) pd_seen = 1'b1;
    always @(ready or posedge clk or negedge clk)
        if (pd_seen && $isunknown(ready)) unknown_outputs = unknown_outputs + 1;

    // Count gated clock edges in power-down
    always @(posedge dut.clock_gated) if (pd === 1'b1) gated_edges = gated_edges + 1;

    // Compare with the model after every clock edge
    // Stimulus never changes 0.5 ns after a clock edge or 50 ps after a PD
    // edge, so these samples do not race the design.
    always @(posedge clk or negedge clk)
        if (pd_seen) begin
            #0.5 compare("clock edge");
        end

    always @(pd)
        if (pd_seen) begin
            #0.05 compare("PD edge");
        end

    always @(posedge ready) if (random_phase) ready_rises = ready_rises + 1;

    // Stop a bench that hangs
    always @(posedge clk) begin
        clock_count = clock_count + 1;
        if (clock_count > WATCHDOG_CYCLES) begin
            $display("FAIL: bench still running after %0d cycles", WATCHDOG_CYCLES);
            $fatal(1);
        end
    end

    task automatic compare(input string where);
        checks = checks + 1;
        if (ready !== model_ready) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("FAIL at %0t ps after a %s: READY %b, model %b", $time, where, ready, model_ready);
        end
    endtask

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // Count rising clock edges until READY is high
    task automatic cycles_to_ready(output integer count);
        count = 0;
        while (ready !== 1'b1 && count < 100) begin
            @(posedge clk);
            #1 count = count + 1;
        end
    endtask

    // Draw numbers from 0 to limit - 1, one stream each for COMP and PD
    function automatic integer draw_comp(input integer limit);
        draw_comp = $unsigned($random(comp_seed)) % limit;
    endfunction

    function automatic integer draw_pd(input integer limit);
        draw_pd = $unsigned($random(pd_seed)) % limit;
    endfunction

    // Wait for a number of rising clock edges, then an offset in ps
    // COMP and PD take offsets from two separate sets, so neither changes at
    // the same instant as the other or as a compare sample.
    task automatic wait_cycles(input integer count, input integer offset_ps);
        repeat (count) @(posedge clk);
        #(offset_ps / 1000.0);
    endtask

    // Wait for an offset in this cycle, or in the next one if it has passed
    always @(posedge clk) last_rise = $realtime;

    task automatic wait_to(input integer offset_ps);
        realtime delay;
        delay = offset_ps / 1000.0 - ($realtime - last_rise);
        if (delay > 0.0)
            #(delay);
        else
            wait_cycles(1, offset_ps);
    endtask

    integer comp_offsets [0:5] = '{200, 2000, 9800, 10200, 16000, 19800};
    integer pd_offsets [0:10] = '{100, 300, 1000, 5000, 9700, 9900, 10100, 10300, 15000, 19700, 19900};

    function automatic integer comp_offset();
        comp_offset = comp_offsets[draw_comp(6)];
    endfunction

    function automatic integer pd_offset();
        pd_offset = pd_offsets[draw_pd(11)];
    endfunction

    // Drive COMP with runs around the qualifying length and dips
    task automatic drive_comp(input integer total);
        integer choice;
        integer length;
        while (clock_count < total) begin
            choice = draw_comp(8);
            if (choice < 4)
                length = 34 + draw_comp(80);
            else if (choice < 6)
                length = 28 + draw_comp(10);
            else
                length = 1 + draw_comp(12);
            comp = 1'b1;
            wait_cycles(length, comp_offset());

            // Dip for part of a cycle, one edge, a few edges or many
            comp = 1'b0;
            comp_dips = comp_dips + 1;
            choice = draw_comp(5);
            if (choice == 0)
                wait_to(comp_offset());
            else if (choice < 3)
                wait_cycles(1, comp_offset());
            else if (choice == 3)
                wait_cycles(2 + draw_comp(4), comp_offset());
            else
                wait_cycles(6 + draw_comp(30), comp_offset());
        end
    endtask

    // Pulse PD between long stretches of activity
    task automatic drive_pd(input integer total);
        integer choice;
        while (clock_count < total) begin
            wait_cycles(100 + draw_pd(300), pd_offset());
            if (clock_count >= total) break;
            pd = 1'b1;
            pd_pulses = pd_pulses + 1;

            // Hold power-down for part of a cycle up to many cycles
            choice = draw_pd(5);
            if (choice == 0)
                wait_to(pd_offset());
            else if (choice == 1)
                wait_cycles(1, pd_offset());
            else if (choice < 4)
                wait_cycles(2 + draw_pd(10), pd_offset());
            else
                wait_cycles(40 + draw_pd(40), pd_offset());
            pd = 1'b0;
        end
    endtask

    initial begin
        // Start with unknown pins, then power down
        // The RTL clears on the edge of PD, so PD must rise from unknown to
        // model a power-up with PD high.
        $display("power-up with PD high");
        pd = 1'bx;
        comp = 1'bx;
        #35 pd = 1'b1;
        #1 check(ready === 1'b0, "READY low as soon as PD rises");

        // Toggle COMP in power-down
        $display("power-down with COMP toggling");
        repeat (60) begin
            @(negedge clk) comp = $random(seed);
        end
        comp = 1'bx;
        repeat (5) @(negedge clk);
        check(ready === 1'b0, "READY low in power-down");
        check(gated_edges == 0, "no gated clock edge in power-down");

        // Release power-down and raise COMP just after an edge
        $display("release and qualify");
        comp = 1'b0;
        @(negedge clk) pd = 1'b0;
        @(posedge clk) #5 comp = 1'b1;
        cycles_to_ready(cycles);
        $display("rising edges from COMP to READY: %0d", cycles);
        check(cycles == 34, "READY on the 34th edge after COMP");

        // Drop COMP for one edge only
        $display("short dip of COMP");
        @(posedge clk) #5 comp = 1'b0;
        @(posedge clk) #5 comp = 1'b1;
        repeat (4) @(posedge clk);
        #1 check(ready === 1'b0, "READY cleared by a synchronised low COMP");
        cycles_to_ready(cycles);
        $display("rising edges from restart to READY: %0d", cycles);
        check(cycles == 30, "count restarts after the dip");

        // Assert power-down mid-cycle while READY is high
        $display("asynchronous clear");
        @(posedge clk) #3 pd = 1'b1;
        #0.1 check(ready === 1'b0, "READY cleared at once by PD");
        repeat (40) @(posedge clk);
        check(ready === 1'b0, "READY held low in power-down with COMP high");
        check(dut.count === 5'd0 && dut.comp_sync === 2'b00, "counter and synchroniser reset");

        // Release with COMP already high
        $display("release with COMP high");
        @(negedge clk) pd = 1'b0;
        cycles_to_ready(cycles);
        $display("rising edges from release to READY: %0d", cycles);
        check(cycles == 34, "READY on the 34th edge after release");

        // Release while CLK is high, which clocks the flops at once
        $display("release with CLK high");
        @(posedge clk) #1 pd = 1'b1;
        @(posedge clk) #3 pd = 1'b0;
        @(posedge clk);
        #1 cycles_to_ready(cycles);
        $display("rising edges after the first full one to READY: %0d", cycles);
        check(cycles == 32, "READY on the 34th gated edge, the first being PD falling");

        // Run random COMP and PD against the model
        $display("random COMP and PD for %0d cycles", RANDOM_CYCLES);
        @(posedge clk) #0.2 comp = 1'b0;
        random_phase = 1'b1;
        random_end = clock_count + RANDOM_CYCLES;
        fork
            drive_comp(random_end);
            drive_pd(random_end);
        join
        random_phase = 1'b0;
        repeat (2) @(posedge clk);
        check(gated_edges == 0, "no gated clock edge in power-down");
        check(ready_rises >= 100, "READY rises at least 100 times in the random run");
        check(pd_pulses >= 20, "at least 20 PD pulses in the random run");

        $display("READY rises: %0d, PD pulses: %0d, COMP dips: %0d, compares: %0d",
                 ready_rises, pd_pulses, comp_dips, checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
