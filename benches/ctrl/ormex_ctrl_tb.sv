`timescale 1ns / 1ps

module ormex_ctrl_tb;

    localparam int PARTS = 2;
    localparam int WIDTH = 7;
    localparam real HALF_PERIOD = 10.0;

    logic sclk = 1'b0;
    logic sdi = 1'b0;
    logic load = 1'b0;
    logic rst_n = 1'b1;

    logic [PARTS:0] chain;
    logic [PARTS-1:0][3:0] g;
    logic [PARTS-1:0][1:0] p;
    logic [PARTS-1:0] inj_en;

    assign chain[0] = sdi;

    // two parts in a daisy chain, the far one fed from the near one's sdo
    for (genvar k = 0; k < PARTS; k++) begin : part
        ormex_ctrl dut (
            .sclk(sclk), .sdi(chain[k]), .load(load), .rst_n(rst_n),
            .sdo(chain[k + 1]), .g(g[k]), .p(p[k]), .inj_en(inj_en[k])
        );
    end

    always #(HALF_PERIOD) sclk = ~sclk;

    // reference model: a ring of the bits each part has received, and the fields it shows
    localparam int RING = 64;
    int received [PARTS][RING];
    int received_count [PARTS];
    int model_gain [PARTS];
    int model_peaking [PARTS];
    int model_injector [PARTS];

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int group_checks = 0;
    int group_failures = 0;
    int group_unknown = 0;
    string group = "";
    int seed = 1;

    function automatic int recent_bit(int k, int age);
        // age 0 is the newest bit, and a bit never received reads as 0
        int n = received_count[k];
        return (age < n) ? received[k][(n - 1 - age) % RING] : 0;
    endfunction

    function automatic void model_reset();
        for (int k = 0; k < PARTS; k++) begin
            received_count[k] = 0;
            model_gain[k] = 8;
            model_peaking[k] = 1;
            model_injector[k] = 0;
        end
    endfunction

    function automatic void model_edge(int sdi_bit, int load_bit);
        if (load_bit) begin
            // first bit of a word: injector, then peaking MSB first, then gain MSB first
            for (int k = 0; k < PARTS; k++) begin
                model_injector[k] = recent_bit(k, 6);
                model_peaking[k] = 2 * recent_bit(k, 5) + recent_bit(k, 4);
                model_gain[k] = 8 * recent_bit(k, 3) + 4 * recent_bit(k, 2)
                              + 2 * recent_bit(k, 1) + recent_bit(k, 0);
            end
        end else begin
            // each part hands on the bit that entered it seven edges ago
            for (int k = PARTS - 1; k >= 0; k--) begin
                received[k][received_count[k] % RING] = (k == 0) ? sdi_bit : recent_bit(k - 1, WIDTH - 1);
                received_count[k]++;
            end
        end
    endfunction

    // the model sees every edge on the pins, whatever the sequence meant to send
    always @(posedge sclk)
        if (rst_n)
            model_edge(sdi, load);

    always @(negedge rst_n)
        model_reset();

    function automatic void start_group(string name);
        group = name;
        group_checks = 0;
        group_failures = 0;
        group_unknown = 0;
    endfunction

    function automatic void end_group();
        $display("group %s checks=%0d failures=%0d unknown_outputs=%0d",
                 group, group_checks, group_failures, group_unknown);
    endfunction

    function automatic void check(string where);
        int expected_sdo;
        bit bad = 0;
        checks++;
        group_checks++;

        for (int k = 0; k < PARTS; k++) begin
            // reduction xor is x when any bit is x or z
            logic [7:0] outputs;
            outputs = {g[k], p[k], inj_en[k], chain[k + 1]};
            if ((^outputs) === 1'bx) begin
                unknown_outputs++;
                group_unknown++;
                $display("unknown: %s at %0t part %0d g=%b p=%b inj_en=%b sdo=%b",
                         where, $time, k, g[k], p[k], inj_en[k], chain[k + 1]);
            end
            expected_sdo = recent_bit(k, WIDTH - 1);
            if (g[k] !== 4'(model_gain[k]) || p[k] !== 2'(model_peaking[k])
                || inj_en[k] !== 1'(model_injector[k]) || chain[k + 1] !== 1'(expected_sdo)) begin
                bad = 1;
                $display("mismatch: %s at %0t part %0d g=%b/%0d p=%b/%0d inj_en=%b/%0d sdo=%b/%0d",
                         where, $time, k, g[k], model_gain[k], p[k], model_peaking[k],
                         inj_en[k], model_injector[k], chain[k + 1], expected_sdo);
            end
        end
        if (bad) begin
            failures++;
            group_failures++;
        end
    endfunction

    // one sclk period: inputs change on the falling edge, outputs are checked on both sides
    task automatic cycle(input int sdi_bit, input int load_bit);
        @(negedge sclk);
        check("before falling edge");
        sdi = 1'(sdi_bit);
        load = 1'(load_bit);
        @(posedge sclk);
        #2;
        check("after rising edge");
    endtask

    task automatic write_word(input int word, input bit with_load = 1);
        for (int i = WIDTH - 1; i >= 0; i--)
            cycle((word >> i) & 1, 0);
        if (with_load)
            cycle(0, 1);
    endtask

    function automatic int pack(int gain, int peaking, int injector);
        return (injector << 6) | (peaking << 4) | gain;
    endfunction

    // reset is asserted between edges, checked at once without a clock, and released away from an edge
    task automatic reset_for(input int periods, input real offset);
        @(posedge sclk);
        #(offset);
        rst_n = 1'b0;
        #3;
        check("reset asserted");
        repeat (periods)
            cycle($random(seed) & 1, $random(seed) & 1);
        @(negedge sclk);
        #1;
        rst_n = 1'b1;
        #1;
        check("reset released");
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        model_reset();

        // power-up reset with the clock running
        start_group("power_up_reset");
        rst_n = 1'b0;
        #3;
        check("reset from power-up");
        repeat (3)
            cycle(1, 0);
        cycle(1, 1);
        @(negedge sclk);
        #1;
        rst_n = 1'b1;
        #1;
        check("reset released");
        end_group();

        // each field alone, in both parts of the chain
        start_group("fields");
        for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
            write_word(1 << bit_index, 0);
            write_word(1 << (WIDTH - 1 - bit_index));
        end
        write_word(pack(15, 3, 1), 0);
        write_word(pack(0, 0, 0));
        write_word(pack(8, 1, 0), 0);
        write_word(pack(7, 2, 1));
        end_group();

        // a load with fewer bits than a word keeps the older bits
        start_group("short_load");
        write_word(pack(5, 2, 0), 0);
        write_word(pack(10, 1, 1));
        for (int n = 1; n < WIDTH; n++) begin
            for (int i = 0; i < n; i++)
                cycle($random(seed) & 1, 0);
            cycle(0, 1);
        end
        end_group();

        // load raised in the middle of a word, then the word finished and loaded
        start_group("load_during_shift");
        for (int n = 1; n < WIDTH; n++) begin
            int word;
            word = $random(seed) & 7'h7f;
            for (int i = WIDTH - 1; i >= WIDTH - n; i--)
                cycle((word >> i) & 1, 0);
            cycle(1, 1);
            for (int i = WIDTH - n - 1; i >= 0; i--)
                cycle((word >> i) & 1, 0);
            cycle(0, 1);
        end
        write_word(pack(3, 3, 1), 0);
        repeat (4)
            cycle(1, 1);
        end_group();

        // reset in the middle of a word, then a clean write
        start_group("reset_mid_word");
        for (int n = 1; n < WIDTH; n++) begin
            write_word(pack(15 - n, n & 3, n & 1), 0);
            write_word(pack(n, 3 - (n & 3), 1));
            for (int i = 0; i < n; i++)
                cycle($random(seed) & 1, 0);
            reset_for(1 + (n % 3), 2.0 + n);
            write_word(pack(n + 8, n & 3, 0), 0);
            write_word(pack(n, 2, 1));
        end
        end_group();

        // words back to back, each load followed at once by the next word
        start_group("back_to_back");
        for (int i = 0; i < 20; i++)
            write_word($random(seed) & 7'h7f);
        end_group();

        // random traffic with the occasional reset
        start_group("random");
        for (int i = 0; i < 3000; i++) begin
            if (($random(seed) & 511) == 0)
                reset_for(1 + ($random(seed) & 3), 3.0 + ($random(seed) & 7));
            else
                cycle($random(seed) & 1, (($random(seed) & 7) == 0) ? 1 : 0);
        end
        end_group();

        $display("summary checks=%0d failures=%0d unknown_outputs=%0d", checks, failures, unknown_outputs);
        $finish;
    end

    // a hung sequence must not pass as a short one
    initial begin
        #5ms;
        $display("timeout at %0t", $time);
        $finish;
    end

endmodule
