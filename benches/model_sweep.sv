`timescale 1ns/1ps

// rtl/ctrl.sv and the model converting a list of inputs back to back at 32 MHz, or with +wake
// each one as the first conversion after power-down
module model_sweep;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       cmp;
    logic       pd;
    logic       smp;
    logic       rsel;
    logic       en;
    logic       rrst;
    logic       ready;
    logic       az;
    logic [7:0] data;
    logic [3:0] trim;
    real        vin;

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
        .trim (trim),
        .vin  (vin),
        .cmp  (cmp)
    );

    always #15.625 clk = ~clk;

    initial begin
        string inputs_path;
        string codes_path;
        int    inputs_file;
        int    codes_file;
        logic [31:0] trim_code;
        real   next;
        logic  wake;

        if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_sweep: give +inputs=FILE and +codes=FILE");
        if (!$value$plusargs("trim=%d", trim_code))
            trim_code = 8;
        wake = $test$plusargs("wake");
        inputs_file = $fopen(inputs_path, "r");
        codes_file  = $fopen(codes_path, "w");
        if (inputs_file == 0 || codes_file == 0)
            $fatal(1, "model_sweep: cannot open %s or %s", inputs_path, codes_path);

        clk   = 1'b0;
        rst_n = 1'b0;
        start = 1'b0;
        trim  = trim_code[3:0];
        vin   = 0.0;
        #100 rst_n = 1'b1;

        // The next input is applied at each ready, well ahead of the next sampling edge.
        if ($fscanf(inputs_file, "%f\n", next) != 1)
            $fatal(1, "model_sweep: %s holds no input", inputs_path);
        vin = next;
        @(negedge clk) start = 1'b1;
        forever begin
            // ctrl reads start again only at the end of the conversion, and then sleeps.
            if (wake)
                @(negedge clk) start = 1'b0;
            @(posedge ready);
            $fwrite(codes_file, "%.9f %0d\n", vin, data);
            if ($feof(inputs_file) || $fscanf(inputs_file, "%f\n", next) != 1)
                break;
            vin = next;
            if (wake) begin
                @(posedge pd);
                @(negedge clk) start = 1'b1;
            end
        end
        $fclose(codes_file);
        $finish;
    end

endmodule
