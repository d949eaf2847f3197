`timescale 1ns/1ps

// Reset test of ctrl in Icarus, counting output bits that are X or Z
module reset_tb;

    localparam real PERIOD = 31.25;

    logic       clk;
    logic       rst_n;
    logic       start;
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

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    int unknowns = 0;

    task automatic count_unknowns(input string when);
        logic [14:0] outputs;
        int          found;
        outputs = {pd, smp, az, rsel, en, rrst, ready, data};
        found = 0;
        for (int i = 0; i < 15; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                found++;
        if (found != 0)
            $display("%0d unknown output bits %s: pd %b smp %b az %b rsel %b en %b rrst %b ready %b data %b",
                     found, when, pd, smp, az, rsel, en, rrst, ready, data);
        unknowns += found;
    endtask

    // start and cmp stay unknown through reset, and cmp after it too, because
    // nothing in sleep may depend on the comparator.
    initial begin
        start = 1'bx;
        cmp   = 1'bx;
        rst_n = 1'bx;
        #3;
        rst_n = 1'b0;
        #1;
        count_unknowns("1 ns into reset");
        repeat (4) @(negedge clk);
        count_unknowns("four cycles into reset");

        #5;
        start = 1'b0;
        rst_n = 1'b1;
        #0.1;
        count_unknowns("0.1 ns after release");
        for (int cycle = 1; cycle <= 6; cycle++) begin
            @(negedge clk);
            count_unknowns($sformatf("at cycle %0d after release", cycle));
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
