`timescale 1ns / 1ps

module tgc_sequencer_tb;

    localparam real PERIOD = 25.0;
    localparam real LEAST = 2 * PERIOD;     // start's least high and low time
    localparam integer PHASES = 49;         // least-width pulses from 0.5 to 24.5 ns after an edge

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [9:0] dwell = 10'd1;
    logic [2:0] first = 3'd7;
    wire  [7:1] t;

    integer seed = 1;
    integer seed_given;
    integer cycles = 200000;

    tgc_sequencer dut (.clk, .rst_n, .start, .dwell, .first, .t);

    always #(PERIOD / 2) clk = ~clk;

    function automatic integer pick(input integer low, input integer high);
        pick = low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    function automatic logic [7:1] thermometer(input integer step);
        for (int k = 1; k <= 7; k++) thermometer[k] = (step >= k);
    endfunction

    // REFERENCE MODEL
    // Counts rising clock edges. A start is seen at edge n when start was low at edge n - 1 and
    // high at edge n, and its line loads at edge n + 2 (two synchroniser stages and the edge detector).
    // From then on the step is first - (edges since the load) / max(dwell, 1), down to 0.
    // Reset ends on the second edge after rst_n rises, and start is taken as low until then, so a
    // start held high through the release is seen on the third edge.
    integer edges = 0;
    integer released = 0;     // edges since rst_n rose, up to 2
    logic   start_then = 1'b0;
    logic   line = 1'b0;
    integer line_load, line_first, line_dwell;
    logic   waiting = 1'b0;
    integer waiting_load, waiting_first, waiting_dwell;
    integer expected = 0;

    function automatic integer step_at(input integer edge_count);
        integer fallen;
        if (!line) return 0;
        fallen = (edge_count - line_load) / line_dwell;
        return (fallen >= line_first) ? 0 : line_first - fallen;
    endfunction

    // COVERAGE
    integer lines = 0, restarts = 0, resets_in_line = 0, finished = 0;
    integer dwell_zero = 0, dwell_one = 0, dwell_long = 0, first_zero = 0, first_seven = 0;
    integer held_releases = 0;
    integer raised_after[0:3] = '{0, 0, 0, 0};   // starts raised 0 to 3 clocks after rst_n rises
    integer least_pulses = 0;
    logic   least_phases[1:PHASES];

    always @(posedge clk) begin
        edges = edges + 1;
        if (!rst_n || released < 2) begin
            start_then = 1'b0;
            released = rst_n ? released + 1 : 0;
        end else begin
            if (waiting && edges == waiting_load) begin
                line = 1'b1;
                line_load = waiting_load;
                line_first = waiting_first;
                line_dwell = (waiting_dwell == 0) ? 1 : waiting_dwell;
                waiting = 1'b0;
                lines = lines + 1;
                if (waiting_dwell == 0) dwell_zero = dwell_zero + 1;
                if (waiting_dwell == 1) dwell_one = dwell_one + 1;
                if (waiting_dwell >= 512) dwell_long = dwell_long + 1;
                if (waiting_first == 0) first_zero = first_zero + 1;
                if (waiting_first == 7) first_seven = first_seven + 1;
            end
            if (start && !start_then) begin
                if (step_at(edges) > 0) restarts = restarts + 1;
                waiting = 1'b1;
                waiting_load = edges + 2;
                waiting_first = first;
                waiting_dwell = dwell;
            end
            start_then = start;
            if (line && line_first > 0 && step_at(edges) == 0 && step_at(edges - 1) > 0) finished = finished + 1;
        end
        expected = step_at(edges);
    end

    always @(negedge rst_n) begin
        if (step_at(edges) > 0) resets_in_line = resets_in_line + 1;
        line = 1'b0;
        waiting = 1'b0;
        expected = 0;
    end

    // CHECKS
    integer failures = 0;

    task automatic check(input string where);
        if (t !== thermometer(expected)) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("FAIL %s at %t, edge %0d: t = %b, expected step %0d (%b)",
                         where, $time, edges, t, expected, thermometer(expected));
        end
    endtask

    // Reset is asynchronous, so t must clear within 5 ns of it. The mid-cycle check waits as long,
    // because the gate netlist takes a few unit delays to clear.
    realtime reset_fell = -1.0e9;

    always @(negedge rst_n) begin
        reset_fell = $realtime;
        #5 check("reset");
    end

    always @(negedge clk) if ($realtime - reset_fell >= 5.0) check("mid-cycle");

    // STIMULUS
    // Inputs change between clock edges, never on one, so the model and the synchroniser agree.
    // Start is high and low for at least two clocks, as the port requires.
    realtime start_fell = -1.0e9;

    task automatic after_edge;
        @(posedge clk);
        #(pick(1000, 23000) * 1ps);
    endtask

    task automatic start_low_long_enough;
        after_edge();
        while ($realtime - start_fell < LEAST - 0.001) after_edge();
    endtask

    // Exactly the least width, or up to three clocks more, ending off an edge.
    task automatic hold_start;
        #(LEAST);
        if (pick(0, 2) > 0) begin
            repeat (pick(0, 2)) @(posedge clk);
            after_edge();
        end
        start = 1'b0;
        start_fell = $realtime;
    endtask

    task automatic choose_values;
        integer roll;
        roll = pick(0, 99);
        if (roll < 15)      dwell = 10'd0;
        else if (roll < 30) dwell = 10'd1;
        else if (roll < 45) dwell = pick(2, 3);
        else if (roll < 85) dwell = pick(4, 40);
        else if (roll < 95) dwell = pick(41, 300);
        else                dwell = pick(301, 1023);
        roll = pick(0, 9);
        if (roll == 0)      first = 3'd0;
        else if (roll == 1) first = 3'd7;
        else                first = pick(0, 7);
    endtask

    task automatic pulse_start;
        start_low_long_enough();
        if (!line || step_at(edges) == 0) choose_values();
        start = 1'b1;
        hold_start();
    endtask

    // Two pulses high and low for exactly two clocks from one phase of the clock, the phase moving
    // on by 0.5 ns each time. A short dwell lets the second pulse's restart show.
    integer least_phase = 0;

    task automatic least_width_pulses;
        least_phase = least_phase % PHASES + 1;
        start_low_long_enough();
        while (waiting || step_at(edges) > 0) after_edge();
        dwell = pick(1, 3);
        first = pick(2, 7);
        @(posedge clk);
        #(least_phase * 0.5);
        repeat (2) begin
            start = 1'b1;
            #(LEAST);
            start = 1'b0;
            start_fell = $realtime;
            #(LEAST);
        end
        least_pulses = least_pulses + 2;
        least_phases[least_phase] = 1'b1;
    endtask

    // A reset in a line, released with start high, or with start raised 0 to 3 clocks after rst_n rises.
    // Start then stays high through the fourth edge after the rise, the second that the synchroniser samples.
    task automatic reset_in_line;
        integer late;
        realtime rose;
        late = pick(-1, 3);
        start_low_long_enough();
        rst_n = 1'b0;
        repeat (pick(1, 4)) @(posedge clk);
        #(pick(1000, 11000) * 1ps);
        if (late < 0) begin
            choose_values();
            start = 1'b1;
            rose = $realtime;
            held_releases = held_releases + 1;
            @(posedge clk);
            #(pick(1000, 11000) * 1ps);
        end
        rst_n = 1'b1;
        if (late >= 0) begin
            if (late == 0) #(pick(500, 11000) * 1ps);
            else begin
                repeat (late) @(posedge clk);
                #(pick(1000, 23000) * 1ps);
            end
            choose_values();
            start = 1'b1;
            rose = $realtime;
            raised_after[late] = raised_after[late] + 1;
        end
        repeat (3 - ((late < 0) ? 0 : late)) @(posedge clk);
        after_edge();
        while ($realtime - rose < LEAST - 0.001) after_edge();
        start = 1'b0;
        start_fell = $realtime;
    endtask

    initial begin
        integer length, roll;
        $timeformat(-9, 1, " ns", 0);
        void'($value$plusargs("seed=%d", seed));
        seed_given = seed;
        void'($value$plusargs("cycles=%d", cycles));

        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
        repeat (pick(3, 20)) @(posedge clk);

        forever begin
            if (pick(0, 99) < 8) least_width_pulses();
            else pulse_start();
            length = first * ((dwell == 0) ? 1 : dwell) + 3;
            roll = pick(0, 99);
            if (roll < 50) begin
                repeat (length + pick(0, 10)) @(posedge clk);
            end else if (roll < 88) begin
                repeat (pick(1, length)) @(posedge clk);
            end else begin
                repeat (pick(2, length)) @(posedge clk);
                reset_in_line();
            end
        end
    end

    // END
    // A case that the random run never reached is a failure, because it was not checked.
    task automatic need(input string name, input integer count);
        $display("# %s = %0d", name, count);
        if (count == 0) begin
            failures = failures + 1;
            $display("FAIL no %s in this run", name);
        end
    endtask

    task automatic need_every_phase;
        integer covered = 0;
        for (int phase = 1; phase <= PHASES; phase++) covered += (least_phases[phase] === 1'b1);
        $display("# phases of least-width pulses = %0d of %0d", covered, PHASES);
        if (covered != PHASES) begin
            failures = failures + 1;
            $display("FAIL least-width pulses reached %0d of %0d phases", covered, PHASES);
        end
    endtask

    always @(posedge clk) begin
        if (edges == cycles) begin
            $display("# seed = %0d", seed_given);
            need("lines", lines);
            need("restarts in a line", restarts);
            need("resets in a line", resets_in_line);
            need("lines run down to step 0", finished);
            need("lines with dwell 0", dwell_zero);
            need("lines with dwell 1", dwell_one);
            need("lines with dwell of 512 or more", dwell_long);
            need("lines with first 0", first_zero);
            need("lines with first 7", first_seven);
            need("resets released with start high", held_releases);
            for (int late = 0; late <= 3; late++)
                need($sformatf("starts raised %0d clocks after a reset", late), raised_after[late]);
            need("least-width start pulses", least_pulses);
            need_every_phase();
            $display("cycles = %0d", edges);
            $display("failures = %0d", failures);
            $finish;
        end
    end

endmodule
