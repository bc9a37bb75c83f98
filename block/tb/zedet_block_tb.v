// Testbench of zedet_block, RTL or routed netlist, against block/tb/expected.tcl
`timescale 1ns/1ps

module zedet_block_tb;

    localparam real HALF = 2.5;
    localparam real APPLY = 1.25;
    localparam real CHECK = 2.25;
    localparam integer MAX_EDGES = 65536;

    reg clk = 1'b0;
    reg din = 1'b0;
    reg recirculate = 1'b0;
    reg load = 1'b0;
    reg oe = 1'b0;
    wire [7:0] shift;
    wire [3:0] count;
    wire sampled;
    wire sout_n;

    zedet_block dut (
        .clk(clk), .din(din), .recirculate(recirculate), .load(load), .oe(oe),
        .shift(shift), .count(count), .sampled(sampled), .sout_n(sout_n)
    );

    reg [3:0] stimulus [0:MAX_EDGES + 1];
    reg [13:0] expected [0:MAX_EDGES];
    reg [1023:0] stimulus_path;
    reg [1023:0] expected_path;
    reg [1023:0] sdf_path;
    integer edges;
    integer k;
    integer position;
    integer checked;
    integer file;
    reg [13:0] seen;
    reg [13:0] want;

    task apply(input integer row);
        {din, recirculate, load, oe} = stimulus[row];
    endtask

    task wait_until(input real time_ns);
        #(time_ns - $realtime);
    endtask

    task bad_input(input [8 * 80 - 1:0] what);
        $fatal(1, "BAD INPUT %0s", what);
    endtask

    initial begin
        // inputs
        if (!$value$plusargs("stimulus=%s", stimulus_path)) bad_input("no +stimulus=");
        if (!$value$plusargs("expected=%s", expected_path)) bad_input("no +expected=");
        if (!$value$plusargs("edges=%d", edges)) bad_input("no +edges=");
        if (edges < 1 || edges > MAX_EDGES) bad_input("+edges= out of range");

        if ($value$plusargs("sdf=%s", sdf_path)) $sdf_annotate(sdf_path, dut);

        // $readmemb only warns about a missing file, so it is opened first
        file = $fopen(stimulus_path, "r");
        if (file == 0) bad_input("cannot open the stimulus");
        $fclose(file);
        file = $fopen(expected_path, "r");
        if (file == 0) bad_input("cannot open the expected outputs");
        $fclose(file);
        $readmemb(stimulus_path, stimulus);
        $readmemb(expected_path, expected);

        // Unread rows stay x, so a short, long or garbled file shows up here
        for (k = 0; k <= edges; k = k + 1)
            if ((^stimulus[k]) === 1'bx) bad_input("stimulus row unknown or missing");
        if (stimulus[edges + 1] !== 4'bxxxx) bad_input("stimulus longer than +edges= + 1 rows");
        if (expected[edges - 1] === 14'bx) bad_input("expected shorter than +edges= rows");
        if (expected[edges] !== 14'bx) bad_input("expected longer than +edges= rows");

        // edge k at k * HALF, row k applied APPLY after it (row 0 at HALF - APPLY), check CHECK after it
        checked = 0;
        wait_until(HALF - APPLY);
        apply(0);
        for (k = 1; k <= edges; k = k + 1) begin
            wait_until(k * HALF);
            clk = ~clk;
            wait_until(k * HALF + APPLY);
            apply(k);
            wait_until(k * HALF + CHECK);
            seen = {shift, count, sampled, sout_n};
            want = expected[k - 1];
            for (position = 0; position < 14; position = position + 1) begin
                if (want[position] !== 1'bx) begin
                    checked = checked + 1;
                    if (seen[position] !== want[position])
                        $fatal(1, "MISMATCH edge %0d (%0s) at %0.3f ns: shift %b count %b sampled %b sout_n %b, expected %b_%b_%b_%b",
                            k, (k % 2) ? "rising" : "falling", $realtime, shift, count, sampled, sout_n,
                            want[13:6], want[5:2], want[1], want[0]);
                end
            end
        end

        $display("PASS %0d edges, %0d bits checked", edges, checked);
        $finish;
    end

endmodule
