`timescale 1ns/1ps

// Real-number model of the ramp, sampler and comparator, driven by rtl/ctrl.sv as on the die.
// The ramp node integrates its source current into its own capacitance and the charge drawn
// through Cs, the bottom plate follows it through the ramp gate, and at each strobe (clk low
// while en) the comparator decides whether the bottom plate has passed the input sampled when
// az fell. A decision reaches cmp only if the latch resolves before the logic reads it at the
// next rising clock edge. Parameters come from a file of "name value" lines (+model=FILE),
// fitted to block simulations at one corner. Without the plusarg the nominal design values
// stand. +trace=FILE writes the bottom plate at every strobe after the ramp release.

module model (
    input  logic       clk,
    input  logic       pd,
    input  logic       smp,
    input  logic       az,
    input  logic       rsel,
    input  logic       en,
    input  logic       rrst,
    input  logic [3:0] trim,
    input  real        vin,
    output logic       cmp
);

    localparam int BASE_UNITS = 40;
    localparam int TABLE_SIZE = 40;
    localparam int SUBSTEPS   = 4;

    // Ramp source and ramp node
    real slope_ref;        // V/s, source current over c_ramp at trim code trim_ref, nothing drawn through Cs
    int  trim_ref;
    real lambda;           // 1/V, fall of that slope per volt on the ramp node (source and junctions)
    real c_ramp;           // F, ramp node without the load through Cs
    real v_start;          // V, ramp node just after the reset switch opens, full scale held

    // Load through Cs and the ramp gate
    real cs;               // F
    real top_u [TABLE_SIZE];     // V, bottom plate less sampled input
    real top_gain [TABLE_SIZE];  // top-plate swing over bottom-plate swing at top_u
    int  top_points;
    real gate_v [TABLE_SIZE];    // V, ramp node
    real gate_r [TABLE_SIZE];    // Ohm, ramp gate at gate_v
    int  gate_points;

    // Sampling
    real kick_v [TABLE_SIZE];      // V, input less the plate level that the top plate last settled at
    real kick_error [TABLE_SIZE];  // V, plate less input when az falls after that step
    int  kick_points;
    real shift_v [TABLE_SIZE];     // V, held input
    real shift [TABLE_SIZE];       // V, ramp start less v_start at shift_v
    int  shift_points;

    // Comparator
    real offset;           // V, input-referred, after auto-zero
    real noise;            // V rms, input-referred
    real chain_delay;      // s, lag of the preamplifier chain behind the bottom plate
    real latch_delay;      // s, strobe to cmp at 1 mV of overdrive
    real latch_tau;        // s, extra latch delay for each e-fold less overdrive
    int  seed;

    real v_ramp;
    real v_held;
    real v_settled;
    real half_period;
    real last_rise;
    real t_last;
    real t_release;
    logic released;
    int unsigned random_state;
    int  trace;
    int  samples;

    // Parameters

    // Linear interpolation in the two tables, held flat beyond their ends
    function automatic real top_follow(input real u);
        if (top_points == 1 || u <= top_u[0])
            return top_gain[0];
        for (int i = 1; i < top_points; i++)
            if (u <= top_u[i])
                return top_gain[i-1] + (top_gain[i] - top_gain[i-1]) * (u - top_u[i-1]) / (top_u[i] - top_u[i-1]);
        return top_gain[top_points-1];
    endfunction

    function automatic real gate_resistance(input real v);
        if (gate_points == 1 || v <= gate_v[0])
            return gate_r[0];
        for (int i = 1; i < gate_points; i++)
            if (v <= gate_v[i])
                return gate_r[i-1] + (gate_r[i] - gate_r[i-1]) * (v - gate_v[i-1]) / (gate_v[i] - gate_v[i-1]);
        return gate_r[gate_points-1];
    endfunction

    function automatic real kick_follow(input real size);
        if (kick_points == 1 || size <= kick_v[0])
            return kick_error[0];
        for (int i = 1; i < kick_points; i++)
            if (size <= kick_v[i])
                return kick_error[i-1] + (kick_error[i] - kick_error[i-1]) * (size - kick_v[i-1]) / (kick_v[i] - kick_v[i-1]);
        return kick_error[kick_points-1];
    endfunction

    // Odd in the step, because a falling input pulls the top plate the other way
    function automatic real sample_error(input real step);
        return step < 0.0 ? -kick_follow(-step) : kick_follow(step);
    endfunction

    function automatic real start_shift(input real v);
        if (shift_points == 1 || v <= shift_v[0])
            return shift[0];
        for (int i = 1; i < shift_points; i++)
            if (v <= shift_v[i])
                return shift[i-1] + (shift[i] - shift[i-1]) * (v - shift_v[i-1]) / (shift_v[i] - shift_v[i-1]);
        return shift[shift_points-1];
    endfunction

    task automatic nominal();
        slope_ref   = 96e3 * real'(BASE_UNITS + 8) / real'(BASE_UNITS + 7);
        trim_ref    = 8;
        lambda      = 0.0;
        c_ramp      = 10e-12;
        v_start     = 0.0;
        cs          = 2e-12;
        top_u[0]    = 0.0;
        top_gain[0] = 1.0;
        top_points  = 1;
        gate_v[0]   = 0.0;
        gate_r[0]   = 0.0;
        gate_points = 1;
        kick_v[0]   = 0.0;
        kick_error[0] = 0.0;
        kick_points = 1;
        shift_v[0]  = 0.0;
        shift[0]    = 0.0;
        shift_points = 1;
        offset      = 0.0;
        noise       = 0.0;
        chain_delay = 0.0;
        latch_delay = 0.0;
        latch_tau   = 0.0;
        seed        = 1;
    endtask

    task automatic read_parameters(input string path);
        int    file;
        string line;
        string name;
        real   first;
        real   second;
        int    kicks;
        int    shifts;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open parameter file %s", path);
        top_points  = 0;
        gate_points = 0;
        kicks       = 0;
        shifts      = 0;

        // Line by line, and each line scanned for exactly the fields it must hold, because
        // $sscanf in Verilator returns -1 where a format asks for more fields than there are
        while ($fgets(line, file) != 0) begin
            if ($sscanf(line, "%s", name) != 1)
                continue;
            if ($sscanf(line, "%s %f", name, first) != 2)
                $fatal(1, "model: no value for %s in %s", name, path);

            // An if chain, because Icarus compares strings in a case statement wrongly
            if (name == "slope_ref")
                slope_ref = first;
            else if (name == "trim_ref")
                trim_ref = int'(first);
            else if (name == "lambda")
                lambda = first;
            else if (name == "c_ramp")
                c_ramp = first;
            else if (name == "v_start")
                v_start = first;
            else if (name == "cs")
                cs = first;
            else if (name == "offset")
                offset = first;
            else if (name == "noise")
                noise = first;
            else if (name == "chain_delay")
                chain_delay = first;
            else if (name == "latch_delay")
                latch_delay = first;
            else if (name == "latch_tau")
                latch_tau = first;
            else if (name == "seed")
                seed = int'(first);
            else if (name == "top_gain") begin
                if ($sscanf(line, "%s %f %f", name, first, second) != 3 || top_points == TABLE_SIZE)
                    $fatal(1, "model: bad top_gain row in %s", path);
                top_u[top_points] = first;
                top_gain[top_points] = second;
                top_points++;
            end else if (name == "gate_r") begin
                if ($sscanf(line, "%s %f %f", name, first, second) != 3 || gate_points == TABLE_SIZE)
                    $fatal(1, "model: bad gate_r row in %s", path);
                gate_v[gate_points] = first;
                gate_r[gate_points] = second;
                gate_points++;
            end else if (name == "sample_error") begin
                if ($sscanf(line, "%s %f %f", name, first, second) != 3 || kicks == TABLE_SIZE)
                    $fatal(1, "model: bad sample_error row in %s", path);
                kick_v[kicks]     = first;
                kick_error[kicks] = second;
                kicks++;
            end else if (name == "start_shift") begin
                if ($sscanf(line, "%s %f %f", name, first, second) != 3 || shifts == TABLE_SIZE)
                    $fatal(1, "model: bad start_shift row in %s", path);
                shift_v[shifts] = first;
                shift[shifts]   = second;
                shifts++;
            end else
                $fatal(1, "model: unknown parameter %s in %s", name, path);
        end
        $fclose(file);

        if (top_points == 0 || gate_points == 0 || c_ramp <= 0.0 || slope_ref <= 0.0)
            $fatal(1, "model: %s lacks the ramp or its load", path);

        // The sampling tables are optional, and stay at zero without rows.
        if (kicks > 0)
            kick_points = kicks;
        if (shifts > 0)
            shift_points = shifts;
    endtask

    initial begin
        string path;
        string trace_path;
        nominal();
        if ($value$plusargs("model=%s", path))
            read_parameters(path);
        trace   = 0;
        samples = 0;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0)
                $fatal(1, "model: cannot open trace file %s", trace_path);
            $fwrite(trace, "conversion time ramp plate held\n");
        end
        random_state = 32'(seed) ^ 32'h2545_f491;
        v_ramp      = 0.0;
        v_held      = 0.0;
        v_settled   = 0.0;
        t_last      = 0.0;
        released    = 1'b0;
        cmp         = 1'b0;
        half_period = 15.625e-9;
        last_rise   = -1.0;
    end

    // Ramp equations

    // Slope of the ramp node: source current over the ramp capacitance and the part of Cs
    // that the top plate does not follow.
    function automatic real slope(input real v);
        real units;
        real source;
        real load;
        units  = real'(BASE_UNITS + int'(trim)) / real'(BASE_UNITS + trim_ref);
        source = slope_ref * units * (1.0 - lambda * v);
        load   = cs * (1.0 - top_follow(v - v_held));
        return source * c_ramp / (c_ramp + load);
    endfunction

    // Bottom plate: the ramp node less the drop across the ramp gate, which carries the
    // current into Cs.
    function automatic real bottom_plate(input real v);
        real load;
        load = cs * (1.0 - top_follow(v - v_held));
        return v - gate_resistance(v) * load * slope(v);
    endfunction

    // Simulation time in seconds. Verilator truncates $realtime to whole nanoseconds when it is
    // scaled in the same expression, so it is copied to a real first.
    function automatic real now();
        real nanoseconds;
        nanoseconds = $realtime;
        return nanoseconds * 1e-9;
    endfunction

    // Fourth-order Runge-Kutta from t_last to t, in seconds
    task automatic advance(input real t);
        real step;
        real k1, k2, k3, k4;
        step = (t - t_last) / SUBSTEPS;
        for (int i = 0; i < SUBSTEPS; i++) begin
            k1 = slope(v_ramp);
            k2 = slope(v_ramp + 0.5 * step * k1);
            k3 = slope(v_ramp + 0.5 * step * k2);
            k4 = slope(v_ramp + step * k3);
            v_ramp += step * (k1 + 2.0 * k2 + 2.0 * k3 + k4) / 6.0;
        end
        t_last = t;
    endtask

    // Comparator noise

    // xorshift32, so that both simulators draw the same sequence from one seed
    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return (real'(random_state) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // Sampler and ramp

    // The top plate is isolated when az falls, a cycle before smp falls, so the input is
    // held then. The auto-zero loop is still settling from the plate's step at the start of
    // sampling, and its current through Cs leaves the plate short of the input. The step is
    // taken from the level that the top plate last settled at, which is the last held input,
    // or the reset ramp after power-down.
    always @(negedge az or posedge pd)
        if (pd)
            v_settled <= 0.0;
        else if (smp) begin
            v_held    <= vin + sample_error(vin - v_settled);
            v_settled <= vin + sample_error(vin - v_settled);
            samples   <= samples + 1;
        end

    always @(rrst) begin
        if (rrst) begin
            released = 1'b0;
            v_ramp   = 0.0;
        end else begin
            released  = 1'b1;
            v_ramp    = v_start + start_shift(v_held);
            t_last    = now();
            t_release = t_last;
        end
    end

    // Strobe

    // The latch decides while clk is low and is precharged when clk rises. A decision that
    // takes longer than that half cycle is lost and the SR output keeps its state.
    always @(negedge clk or posedge pd) begin
        real t;
        real overdrive;
        real resolve;
        if (pd) begin
            cmp <= 1'b0;
        end else if (en) begin
            t = now();
            if (released) begin
                advance(t);
                if (trace != 0)
                    $fwrite(trace, "%0d %.6e %.9f %.9f %.9f\n", samples, t - t_release, v_ramp,
                            bottom_plate(v_ramp), v_held);
            end
            if (!rsel)
                overdrive = vin - v_held - offset;
            else if (released)
                overdrive = bottom_plate(v_ramp) - v_held - offset;
            else
                overdrive = v_ramp - v_held - offset;
            if (released)
                overdrive -= slope(v_ramp) * chain_delay;
            overdrive += noise * gaussian();
            resolve = latch_delay - latch_tau * $ln(((overdrive < 0.0 ? -overdrive : overdrive) + 1e-12) / 1e-3);
            if (resolve < half_period)
                cmp <= overdrive > 0.0;
        end
    end

    final
        if (trace != 0)
            $fclose(trace);

    always @(posedge clk) begin
        if (last_rise >= 0.0)
            half_period <= 0.5 * (now() - last_rise);
        last_rise <= now();
    end

endmodule
