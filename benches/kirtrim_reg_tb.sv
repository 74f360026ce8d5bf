// kirtrim_reg testbench
`timescale 1ns / 1ps

module kirtrim_reg_tb;

    localparam real PERIOD = 25.0;
    localparam int  WORDS = 300;
    localparam int  RANDOM_CYCLES = 3000;
    localparam int  RESETS = 120;
    localparam int  MIN_CHECKS = 10000;

    logic       sck = 1'b0;
    logic       sdi = 1'b0;
    logic       load = 1'b0;
    logic       rst_n = 1'b1;
    logic       sdo_first, sdo_second;
    logic [7:0] d_first, d_second;

    // Chain two registers, as on the chip
    kirtrim_reg first (
        .SCK(sck), .SDI(sdi), .SDO(sdo_first), .LOAD(load), .RST_N(rst_n), .D(d_first)
    );

    kirtrim_reg second (
        .SCK(sck), .SDI(sdo_first), .SDO(sdo_second), .LOAD(load), .RST_N(rst_n), .D(d_second)
    );

    // Model the chain
    logic [7:0] shift_model [2];
    logic [7:0] code_model [2];
    bit         model_reset = 1'b0;

    integer seed = 32'h6b697274;
    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    int edges = 0;
    int resets_done = 0;
    int loads_done = 0;

    function automatic int pick(int range);
        return {$random(seed)} % range;
    endfunction

    function automatic void model_clock();
        logic [7:0] shift_next [2];
        if (!model_reset) begin
            if (load) begin
                code_model[0] = shift_model[0];
                code_model[1] = shift_model[1];
            end else begin
                shift_next[0] = {shift_model[0][6:0], sdi};
                shift_next[1] = {shift_model[1][6:0], shift_model[0][7]};
                shift_model[0] = shift_next[0];
                shift_model[1] = shift_next[1];
            end
        end
    endfunction

    function automatic void model_clear();
        for (int i = 0; i < 2; i++) begin
            shift_model[i] = 8'h00;
            code_model[i] = 8'h80;
        end
    endfunction

    // Compare every output with the model
    task automatic check(string where);
        logic [7:0] d_seen [2];
        logic       sdo_seen [2];
        d_seen[0] = d_first;
        d_seen[1] = d_second;
        sdo_seen[0] = sdo_first;
        sdo_seen[1] = sdo_second;
        for (int i = 0; i < 2; i++) begin
            checks++;
            if ($isunknown(d_seen[i]) || $isunknown(sdo_seen[i])) begin
                unknowns++;
                if (unknowns <= 10)
                    $display("unknown output at %0.1f ns (%s): register %0d D %b SDO %b",
                             $realtime, where, i, d_seen[i], sdo_seen[i]);
            end
            if (d_seen[i] !== code_model[i] || sdo_seen[i] !== shift_model[i][7]) begin
                failures++;
                if (failures <= 10)
                    $display("mismatch at %0.1f ns (%s): register %0d D %h expected %h, SDO %b expected %b",
                             $realtime, where, i, d_seen[i], code_model[i], sdo_seen[i],
                             shift_model[i][7]);
            end
        end
    endtask

    // Assert RST_N asynchronously, hold it for a while and release it
    task automatic reset_pulse(real width, string where);
        rst_n = 1'b0;
        model_reset = 1'b1;
        model_clear();
        #0.5 check({where, ", reset asserted"});
        #(width - 0.5);
        rst_n = 1'b1;
        model_reset = 1'b0;
        #0.5 check({where, ", reset released"});
        resets_done++;
    endtask

    // Run one SCK period with SDI and LOAD set just after the falling edge. A reset may be
    // asserted at a random point of either phase, never within 1 ns of an edge.
    task automatic cycle(logic data, logic strobe, bit with_reset);
        real reset_at;
        real reset_width;
        sdi = data;
        load = strobe;
        if (strobe)
            loads_done++;
        reset_at = 1.0 + pick(1000) / 1000.0 * (PERIOD - 4.0);
        reset_width = 1.0 + pick(1000) / 1000.0 * 1.0;
        if (with_reset && reset_at + reset_width < PERIOD / 2 - 1.5) begin
            #reset_at reset_pulse(reset_width, "reset in the low phase");
            #(PERIOD / 2 - 1.0 - reset_at - reset_width);
        end else begin
            #(PERIOD / 2 - 0.5);
        end

        sck = 1'b1;
        model_clock();
        edges++;
        #0.5 check("rising SCK");

        if (with_reset && reset_at + reset_width >= PERIOD / 2 - 1.5) begin
            reset_at = 1.0 + pick(1000) / 1000.0 * (PERIOD / 2 - 5.0);
            #reset_at reset_pulse(reset_width, "reset in the high phase");
            #(PERIOD / 2 - 0.5 - reset_at - reset_width);
        end else begin
            #(PERIOD / 2 - 0.5);
        end

        sck = 1'b0;
        edges++;
        #0.5 check("falling SCK");
    endtask

    // Shift one word for each register, MSB first, then pulse LOAD for one edge
    task automatic write_words(logic [7:0] word_first, logic [7:0] word_second,
                               int reset_bit);
        logic [15:0] chain;
        chain = {word_second, word_first};
        for (int bit_index = 15; bit_index >= 0; bit_index--)
            cycle(chain[bit_index], 1'b0, bit_index == reset_bit);
        cycle(1'b0, 1'b1, reset_bit == -1);
    endtask

    initial begin
        int reset_bit;

        // Reset from the unknown power-up state
        $display("reset test");
        for (int i = 0; i < 2; i++) begin
            shift_model[i] = 8'hxx;
            code_model[i] = 8'hxx;
        end
        #3.0;
        reset_pulse(4.0, "first reset");
        if (unknowns != 0)
            $display("reset test failed, %0d unknown outputs after reset", unknowns);

        // Clock with reset held low, while shifting and while loading
        rst_n = 1'b0;
        model_reset = 1'b1;
        for (int i = 0; i < 8; i++)
            cycle(pick(2), pick(2), 1'b0);
        rst_n = 1'b1;
        model_reset = 1'b0;
        #0.5 check("reset released between edges");
        #(PERIOD - 0.5);

        // Write chained words, some with a reset in the middle of a word
        $display("word writes: %0d", WORDS);
        for (int word = 0; word < WORDS; word++) begin
            reset_bit = pick(8) == 0 ? pick(16) : -2;
            if (pick(10) == 0)
                reset_bit = -1;
            write_words(pick(256), pick(256), reset_bit);
        end
        $display("  %0d edges, %0d checks, %0d failures", edges, checks, failures);

        // Drive random SDI and LOAD, with LOAD high for runs of edges, and random resets
        $display("random cycles: %0d", RANDOM_CYCLES);
        for (int i = 0; i < RANDOM_CYCLES; i++)
            cycle(pick(2), pick(4) == 0, pick(RANDOM_CYCLES / RESETS) == 0);
        $display("  %0d edges, %0d checks, %0d failures", edges, checks, failures);

        // Reset while LOAD is held high
        $display("resets with LOAD high");
        for (int i = 0; i < 20; i++) begin
            write_words(pick(256), pick(256), -2);
            cycle(1'b0, 1'b1, 1'b1);
        end

        $display("%0d SCK edges, %0d resets, %0d load edges, %0d checks", edges, resets_done,
                 loads_done, checks);
        if (checks < MIN_CHECKS || resets_done < RESETS / 2 || loads_done < WORDS)
            $fatal(1, "too few checks ran");
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
