// Testbench of zedet_block, RTL or routed netlist, against block/tb/expected.tcl
`timescale 1ns/1ps

module zedet_block_tb;

    localparam real HALF = 2.5;
    localparam real APPLY = 1.25;
    localparam real CHECK = 2.25;
    localparam integer MAX_EDGES = 65536;

    // The clock starting from x at time 0 is a falling edge to the DETFF models, so the inputs
    // stay x until row 0 and that edge captures nothing the model does not expect.
    reg clk = 1'b0;
    reg din;
    reg recirculate;
    reg load;
    reg oe;
    wire [7:0] shift;
    wire [3:0] count;
    wire sampled;
    wire sout_n;

    zedet_block dut (
        .clk(clk), .din(din), .recirculate(recirculate), .load(load), .oe(oe),
        .shift(shift), .count(count), .sampled(sampled), .sout_n(sout_n)
    );

    reg [3:0] stimulus [0:MAX_EDGES];
    reg [13:0] expected [0:MAX_EDGES - 1];
    reg [1023:0] stimulus_path;
    reg [1023:0] expected_path;
    reg [1023:0] sdf_path;
    integer edges;
    integer stimulus_rows;
    integer expected_rows;
    integer k;
    integer position;
    integer checked;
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

    function accepted(input [7:0] character, input allow_xz);
        accepted = character == "0" || character == "1" || (allow_xz && (character == "x" || character == "z"));
    endfunction

    function four_state(input [7:0] character);
        case (character)
            "0": four_state = 1'b0;
            "1": four_state = 1'b1;
            "x": four_state = 1'bx;
            default: four_state = 1'bz;
        endcase
    endfunction

    // $readmemb only warns about a missing file or an overlong row, so the rows are read here.
    // A row is 4 digits (din recirculate load oe) or 8_4_1_1 digits (shift count sampled sout_n),
    // and // starts a comment line.
    reg [8 * 256 - 1:0] line;
    reg [13:0] row;
    integer file;
    integer length;
    integer column;
    integer width;

    task read_rows(input [1023:0] path, input is_expected, output integer rows);
        begin
            file = $fopen(path, "r");
            if (file == 0) bad_input(is_expected ? "cannot open the expected outputs" : "cannot open the stimulus");
            width = is_expected ? 17 : 4;
            rows = 0;
            while (!$feof(file)) begin
                line = 0;
                length = $fgets(line, file);
                if (length > 0 && line[7:0] == 8'h0a) begin
                    line = line >> 8;
                    length = length - 1;
                end
                if (length == 0) begin
                    // end of file or an empty line
                end else if (length >= 2 && line[8 * length - 1 -: 16] == "//") begin
                    // comment
                end else begin
                    if (length != width) bad_input("a row of the wrong length");
                    row = 0;
                    position = 0;
                    for (column = 0; column < width; column = column + 1) begin
                        if (is_expected && (column == 1 || column == 3 || column == 8)) begin
                            if (line[8 * column +: 8] != "_") bad_input("a row without its separators");
                        end else begin
                            if (!accepted(line[8 * column +: 8], is_expected))
                                bad_input("a row with a character other than 0, 1, x or z");
                            row[position] = four_state(line[8 * column +: 8]);
                            position = position + 1;
                        end
                    end
                    if (rows >= (is_expected ? MAX_EDGES : MAX_EDGES + 1)) bad_input("too many rows");
                    if (is_expected) expected[rows] = row;
                    else stimulus[rows] = row[3:0];
                    rows = rows + 1;
                end
            end
            $fclose(file);
        end
    endtask

    initial begin
        // inputs
        if (!$value$plusargs("stimulus=%s", stimulus_path)) bad_input("no +stimulus=");
        if (!$value$plusargs("expected=%s", expected_path)) bad_input("no +expected=");
        if (!$value$plusargs("edges=%d", edges)) bad_input("no +edges=");
        if (edges < 1 || edges > MAX_EDGES) bad_input("+edges= out of range");

        if ($value$plusargs("sdf=%s", sdf_path)) $sdf_annotate(sdf_path, dut);

        read_rows(stimulus_path, 1'b0, stimulus_rows);
        read_rows(expected_path, 1'b1, expected_rows);
        if (stimulus_rows != edges + 1) bad_input("stimulus rows are not +edges= + 1");
        if (expected_rows != edges) bad_input("expected rows are not +edges=");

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
