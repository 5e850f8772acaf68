// Testbench of benches/sar_sequencer.v with a behavioural array and an ideal comparator.

`timescale 1ns/10ps

module sar_sequencer_tb;

    reg clk = 1'b0;
    wire sample;
    wire [1:12] en, sel, d;
    wire [1:12] en_late;              // en as the bench delays it
    real x;                           // input in LSB, vcm at 1024
    real gain;
    real weight [1:12];
    real top;
    real value;
    reg comp;
    integer inputs, count, k, violations, steps, status;
    reg [8*256-1:0] path;
    real sel_changed [1:12];

    sar_sequencer dut (.clk(clk), .comp(comp), .sample(sample), .en(en), .sel(sel), .d(d));

    // rising edges at every 10 ns from 10 ns on, as in the bench
    initial forever begin
        #5 clk = 1'b0;
        #5 clk = 1'b1;
    end

    // ARRAY AND COMPARATOR
    always @* begin
        top = x;
        for (k = 1; k <= 12; k = k + 1)
            if (en_late[k])
                top = top + (sel[k] ? gain : -gain) * weight[k];
        comp = top > 1024.0;
    end

    // ORDER OF THE CONTROLS
    genvar j;
    generate
        for (j = 1; j <= 12; j = j + 1) begin : order
            assign #(0.5, 0.01) en_late[j] = en[j];
            always @(sel[j]) begin
                sel_changed[j] = $realtime;
                if (en_late[j]) begin
                    $display("violation sel%0d changed with en%0d high at %0.2f ns", j, j, $realtime);
                    violations = violations + 1;
                end
            end
            always @(posedge en_late[j]) begin
                steps = steps + 1;
                if (sample) begin
                    $display("violation en%0d rose while sampling at %0.2f ns", j, $realtime);
                    violations = violations + 1;
                end
                if ($realtime - sel_changed[j] < 0.4) begin
                    $display("violation sel%0d settled %0.2f ns before en%0d", j, $realtime - sel_changed[j], j);
                    violations = violations + 1;
                end
            end
        end
    endgenerate

    always @(posedge sample) begin
        #0.1;
        if (en_late !== 0) begin
            $display("violation sampling with en %b at %0.2f ns", en_late, $realtime);
            violations = violations + 1;
        end
    end

    // CONVERSIONS
    // The input file holds the gain, the twelve weights in LSB and then
    // one input a line. Each conversion prints its decisions, d(1) first.
    initial begin
        violations = 0;
        steps = 0;
        x = 0.0;
        gain = 1.0;
        for (k = 1; k <= 12; k = k + 1)
            sel_changed[k] = 0;
        if (!$value$plusargs("inputs=%s", path)) begin
            $display("error: no +inputs=FILE");
            $finish;
        end
        inputs = $fopen(path, "r");
        if (inputs == 0) begin
            $display("error: cannot open %0s", path);
            $finish;
        end
        status = $fscanf(inputs, "%f", gain);
        for (k = 1; k <= 12; k = k + 1) begin
            status = $fscanf(inputs, "%f", value);
            weight[k] = value;
        end
        count = 0;
        // inputs change 1 ns into the sampling phase, decisions are read
        // 1 ns after the last one
        #1;
        while ($fscanf(inputs, "%f", x) == 1) begin
            #140;
            $display("conversion %0d decisions %b", count, d);
            count = count + 1;
        end
        $display("conversions %0d steps %0d violations %0d", count, steps, violations);
        $finish;
    end

endmodule
