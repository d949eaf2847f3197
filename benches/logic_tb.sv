`timescale 1ns/1ps

// Self-checking bench of ctrl around the nominal model, trim code 7
module logic_tb;

    localparam real PERIOD     = 31.25;
    localparam real LSB        = 3.0e-3;
    localparam real TIME_LIMIT = 2.0e6;
    localparam real EDGE_GUARD = 0.05;
    localparam int  DELAY      = 1;
    localparam int  MAX_INPUTS = 64;
    localparam int  MAX_SHOWN  = 40;

    // Sequence, in clock cycles
    localparam int WAKE_CYCLES       = 16;
    localparam int CONVERSION_CYCLES = 288;
    localparam int AZ_END            = 24;
    localparam int SAMPLE_END        = 25;
    localparam int STROBE_START      = 26;
    localparam int RAMP_START        = 28;
    localparam int WINDOW_END        = 286;
    localparam int LAST_CYCLE        = CONVERSION_CYCLES - 1;

    logic       clk;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    real        vin   = 0.0;
    logic       cmp;
    logic       pd;
    logic       smp;
    logic       az;
    logic       rsel;
    logic       en;
    logic       rrst;
    logic       ready;
    logic [7:0] data;

    ctrl control (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .cmp   (cmp),
        .pd    (pd),
        .smp   (smp),
        .az    (az),
        .rsel  (rsel),
        .en    (en),
        .rrst  (rrst),
        .ready (ready),
        .data  (data)
    );

    model analog (
        .clk  (clk),
        .pd   (pd),
        .smp  (smp),
        .az   (az),
        .rsel (rsel),
        .en   (en),
        .rrst (rrst),
        .trim (4'd7),
        .vin  (vin),
        .cmp  (cmp)
    );

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // Failure count

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_SHOWN)
            $display("check failed at %.3f ns: %s", $realtime, message);
        else if (failures == MAX_SHOWN + 1)
            $display("further failed checks are counted but not shown");
    endtask

    task automatic finish();
        $display("failures = %0d", failures);
        $finish;
    endtask

    // Expected code

    // With the ideal ramp of one LSB a cycle released at a rising edge, strobe k (k = 0, 1, ...)
    // falls half a cycle later at (k + 0.5) LSB and its decision is read at the next rising edge,
    // k + 1 edges after the release. The code is that edge count less DELAY, which is k, so
    // code c covers c - 0.5 to c + 0.5 LSB.
    function automatic int first_strobe(input real volts);
        int k;
        k = int'($floor(volts / LSB - 0.5)) + 1;
        return k < 0 ? 0 : k;
    endfunction

    // Cycle at which ctrl reads the first high cmp, or 0 when the window closes first
    function automatic int capture_cycle(input real volts);
        int cycle;
        cycle = RAMP_START + first_strobe(volts) + 1;
        return cycle <= WINDOW_END ? cycle : 0;
    endfunction

    function automatic int expected_code(input real volts);
        int code;
        if (capture_cycle(volts) == 0)
            return 255;
        code = first_strobe(volts) + 1 - DELAY;
        return code < 0 ? 0 : (code > 255 ? 255 : code);
    endfunction

    // Distance in LSB from the nearest strobe level, where the code changes
    function automatic real edge_distance(input real volts);
        real steps;
        steps = volts / LSB - 0.5;
        steps = steps - $floor(steps);
        return steps < 0.5 ? steps : 1.0 - steps;
    endfunction

    // Reference sequence

    // The expected state advances at every rising edge. The bench drives start and vin only
    // at falling edges, so both are stable here.
    typedef enum logic [1:0] {
        REF_SLEEP,
        REF_WAKE,
        REF_CONVERT
    } phase_t;

    phase_t phase       = REF_SLEEP;
    int     count       = 0;
    int     conversion  = 0;
    real    held        = 0.0;
    int     capture     = 0;

    initial forever begin
        @(posedge clk or negedge rst_n);
        if (!rst_n) begin
            phase = REF_SLEEP;
            count = 0;
        end else begin
            case (phase)
                REF_SLEEP:
                    if (start) begin
                        phase = REF_WAKE;
                        count = 0;
                    end
                REF_WAKE:
                    if (count == WAKE_CYCLES - 1) begin
                        phase = REF_CONVERT;
                        count = 0;
                        conversion++;
                    end else begin
                        count++;
                    end
                default:
                    if (count == LAST_CYCLE) begin
                        count = 0;
                        if (start)
                            conversion++;
                        else
                            phase = REF_SLEEP;
                    end else begin
                        count++;
                        if (count == AZ_END) begin
                            held    = vin;
                            capture = capture_cycle(held);
                        end
                    end
            endcase
        end
    end

    function automatic string place();
        case (phase)
            REF_SLEEP: return "in sleep";
            REF_WAKE:  return $sformatf("in wake cycle %0d", count);
            default:   return $sformatf("in cycle %0d of conversion %0d", count, conversion);
        endcase
    endfunction

    task automatic expect_level(input string where, input string name, input logic actual,
                                input logic expected);
        if (actual !== expected)
            fail($sformatf("%s, %s is %b, expected %b", where, name, actual, expected));
    endtask

    // Control outputs against the reference; data is judged at ready and by its own monitor
    task automatic compare(input string where);
        logic converting;
        int   window;
        converting = phase == REF_CONVERT;
        window     = capture == 0 ? LAST_CYCLE : capture;
        expect_level(where, "pd", pd, phase == REF_SLEEP);
        expect_level(where, "smp", smp, converting && count < SAMPLE_END);
        expect_level(where, "az", az, phase == REF_WAKE || (converting && count < AZ_END));
        expect_level(where, "rsel", rsel, !(converting && count < SAMPLE_END));
        expect_level(where, "en", en, converting && count >= STROBE_START && count < window);
        expect_level(where, "rrst", rrst, !(converting && count >= RAMP_START && count < window));
        expect_level(where, "ready", ready, converting && count == LAST_CYCLE);
    endtask

    initial forever begin
        @(negedge clk);
        compare(place());
    end

    // Data and ready

    logic       reset_seen = 1'b0;
    logic       last_ready = 1'b0;
    logic [7:0] last_data  = 8'd0;

    initial forever begin
        @(negedge rst_n);
        reset_seen = 1'b1;
    end

    initial forever begin
        @(negedge clk);
        if (data !== last_data && !ready && !reset_seen)
            fail($sformatf("%s, data changed from %0d to %0d without ready", place(), last_data, data));
        if (ready && last_ready)
            fail($sformatf("%s, ready high for a second cycle", place()));
        last_data  = data;
        last_ready = ready;
        reset_seen = 1'b0;
    end

    // Stimulus

    real inputs [MAX_INPUTS];
    int  input_count = 0;
    int  codes_checked = 0;
    int  codes_planned = 0;

    task automatic read_inputs();
        string path;
        int    file;
        int    found;
        real   value;
        if (!$value$plusargs("inputs=%s", path))
            $fatal(1, "logic_tb: no +inputs=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "logic_tb: cannot open %s", path);
        while (!$feof(file)) begin
            found = $fscanf(file, "%f\n", value);
            if (found == -1)
                break;
            if (found != 1 || input_count == MAX_INPUTS)
                $fatal(1, "logic_tb: bad line %0d in %s", input_count + 1, path);
            inputs[input_count] = value;
            input_count++;
        end
        $fclose(file);
        if (input_count < 2)
            $fatal(1, "logic_tb: %s holds fewer than two inputs", path);
    endtask

    task automatic guard_edge(input real volts);
        if (edge_distance(volts) < EDGE_GUARD)
            fail($sformatf("input %.6f V lies within %.2f LSB of a code edge", volts, EDGE_GUARD));
    endtask

    // Returns at the falling edge at which ready is high
    task automatic await_ready(input string label);
        int waited;
        waited = 0;
        do begin
            @(negedge clk);
            waited++;
        end while (ready !== 1'b1 && waited < WAKE_CYCLES + CONVERSION_CYCLES + 8);
        if (ready !== 1'b1)
            fail($sformatf("%s, no ready within %0d cycles", label, waited));
    endtask

    task automatic check_code(input string label);
        int expected;
        expected = expected_code(held);
        codes_checked++;
        if (ready !== 1'b1)
            return;
        if (data !== 8'(expected))
            fail($sformatf("%s, vin %.6f V gave code %0d, expected %0d", label, held, data, expected));
    endtask

    // pd stays high and no conversion starts
    task automatic check_asleep(input string label, input int cycles);
        int woken;
        woken = 0;
        repeat (cycles) begin
            @(negedge clk);
            if (pd !== 1'b1 || smp !== 1'b0 || ready !== 1'b0)
                woken++;
        end
        if (woken != 0)
            fail($sformatf("%s, pd low, smp or ready high in %0d of %0d cycles", label, woken, cycles));
    endtask

    task automatic convert_once(input real volts, input string label);
        guard_edge(volts);
        codes_planned++;
        vin   = volts;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        await_ready(label);
        check_code(label);
        @(negedge clk);
        expect_level(label, "pd after the conversion", pd, 1'b1);
    endtask

    // The input steps half a cycle after az falls, while smp is still high. The code must
    // follow the level before the step, which the top plate was isolated on.
    task automatic convert_moving(input real held_volts, input real later_volts, input string label);
        guard_edge(held_volts);
        guard_edge(later_volts);
        if (expected_code(held_volts) == expected_code(later_volts))
            fail($sformatf("%s, %.6f V and %.6f V give the same code", label, held_volts, later_volts));
        codes_planned++;
        vin   = held_volts;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait (az === 1'b1);
        wait (az === 1'b0);
        @(negedge clk);
        expect_level(label, "smp after az fell", smp, 1'b1);
        vin = later_volts;
        await_ready(label);
        check_code(label);
        @(negedge clk);
        expect_level(label, "pd after the conversion", pd, 1'b1);
    endtask

    task automatic check_reset_values(input string where);
        expect_level(where, "pd", pd, 1'b1);
        expect_level(where, "smp", smp, 1'b0);
        expect_level(where, "az", az, 1'b0);
        expect_level(where, "rsel", rsel, 1'b1);
        expect_level(where, "en", en, 1'b0);
        expect_level(where, "rrst", rrst, 1'b1);
        expect_level(where, "ready", ready, 1'b0);
        if (data !== 8'd0)
            fail($sformatf("%s, data is %0d, expected 0", where, data));
    endtask

    initial begin
        #(TIME_LIMIT);
        fail("time limit reached");
        finish();
    end

    initial begin
        int wake;
        read_inputs();
        for (int i = 0; i < input_count; i++)
            guard_edge(inputs[i]);

        // Reset and sleep
        repeat (3) @(negedge clk);
        check_reset_values("in reset");
        rst_n = 1'b1;
        check_asleep("after reset", 8);

        // Wake
        vin   = inputs[0];
        start = 1'b1;
        @(negedge clk);
        expect_level("one cycle after start", "pd", pd, 1'b0);
        wake = 1;
        while (smp !== 1'b1 && wake <= WAKE_CYCLES + 4) begin
            @(negedge clk);
            if (smp !== 1'b1)
                wake++;
        end
        if (wake != WAKE_CYCLES)
            fail($sformatf("%0d wake cycles before the first smp, expected %0d", wake, WAKE_CYCLES));

        // Back-to-back conversions across the range, start dropped mid-conversion in the last
        for (int i = 0; i < input_count; i++) begin
            string label;
            label = $sformatf("back-to-back conversion %0d", i + 1);
            vin = inputs[i];
            codes_planned++;
            if (i == input_count - 1) begin
                repeat (100) @(negedge clk);
                start = 1'b0;
            end
            await_ready(label);
            check_code(label);
        end
        @(negedge clk);
        expect_level("after start fell mid-conversion", "pd", pd, 1'b1);
        check_asleep("after start fell mid-conversion", 2 * CONVERSION_CYCLES);

        // Single conversions at the ends of the range
        convert_once(0.9, "over-range single conversion");
        convert_once(0.0, "zero single conversion");
        convert_once(-0.05, "negative single conversion");
        check_asleep("after single conversions", 40);

        // Input moving between az and smp falling
        convert_moving(0.3, 0.1, "input falling after az fell");
        convert_moving(0.1, 0.3, "input rising after az fell");
        check_asleep("after moving inputs", 40);

        // Reset in the middle of the ramp, a quarter cycle after a falling edge
        vin   = 0.5;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait (smp === 1'b1);
        repeat (120) @(negedge clk);
        expect_level("before reset mid-ramp", "rrst", rrst, 1'b0);
        expect_level("before reset mid-ramp", "en", en, 1'b1);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #0.5;
        check_reset_values("0.5 ns after rst_n fell mid-ramp");
        repeat (3) @(negedge clk);
        check_reset_values("three cycles into reset");
        rst_n = 1'b1;
        check_asleep("after reset mid-ramp", 20);
        convert_once(0.2, "conversion after reset mid-ramp");
        convert_once(inputs[1], "second conversion after reset mid-ramp");

        if (codes_checked != codes_planned)
            fail($sformatf("%0d codes checked of %0d planned", codes_checked, codes_planned));
        finish();
    end

endmodule
