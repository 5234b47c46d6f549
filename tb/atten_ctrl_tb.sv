// ==========================================================================
// atten_ctrl_tb.sv   self-checking testbench of atten_ctrl
// ==========================================================================

`timescale 1ns / 1ps

module atten_ctrl_tb;

    localparam int       WORDS       = 300;
    localparam int       SEED        = 4711;
    localparam bit [5:0] SAFE_STATE  = 6'd63;
    localparam time      SCLK_PERIOD = 40;
    localparam time      SDI_SETUP   = 10;
    localparam time      LE_PULSE    = 50;
    localparam time      LE_GAP      = 20;
    localparam time      SETTLE      = 1;
    localparam int       MAX_REPORTS = 20;

    // --------------------------------------------------------------------
    // Two channels in a daisy chain
    // --------------------------------------------------------------------

    logic       sclk;
    logic       sdi;
    logic       le;
    logic       ps;
    logic       rstn;
    logic [5:0] p [0:1];
    wire        sdo [0:1];
    wire  [5:0] d [0:1];

    atten_ctrl first (
        .sclk (sclk),
        .sdi  (sdi),
        .sdo  (sdo[0]),
        .le   (le),
        .ps   (ps),
        .p    (p[0]),
        .rstn (rstn),
        .d    (d[0])
    );

    atten_ctrl second (
        .sclk (sclk),
        .sdi  (sdo[0]),
        .sdo  (sdo[1]),
        .le   (le),
        .ps   (ps),
        .p    (p[1]),
        .rstn (rstn),
        .d    (d[1])
    );

    // --------------------------------------------------------------------
    // Reference model
    // --------------------------------------------------------------------

    // The chain is modelled from outside as one twelve-bit delay line:
    // chain[0] is the oldest bit, the second channel's word is chain[0:5]
    // and the first channel's is chain[6:11], each MSB first.
    bit       chain [$];
    bit [5:0] applied [0:1];
    bit [5:0] registered [0:1];
    bit       serial_out [0:1];
    bit       in_reset;

    int checks;
    int failures;
    int seed;

    function automatic bit [5:0] serial_word(int channel);
        bit [5:0] word;
        for (int i = 0; i < 6; i++)
            word[5 - i] = chain[6 * (1 - channel) + i];
        return word;
    endfunction

    // A reset also sets the registered word to the safe state, so a falling
    // edge of LE after a reset inside the pulse keeps 31.5 dB.
    function automatic void model_reset();
        chain.delete();
        repeat (12) chain.push_back(1'b1);
        for (int channel = 0; channel < 2; channel++) begin
            applied[channel]    = SAFE_STATE;
            registered[channel] = SAFE_STATE;
            serial_out[channel] = 1'b1;
        end
    endfunction

    function automatic void model_sclk_rise();
        if (in_reset || le)
            return;
        chain.push_back(sdi);
        void'(chain.pop_front());
    endfunction

    function automatic void model_sclk_fall();
        bit [5:0] word;
        if (in_reset)
            return;
        for (int channel = 0; channel < 2; channel++) begin
            word                = serial_word(channel);
            serial_out[channel] = word[5];
        end
    endfunction

    function automatic void model_le_rise();
        if (in_reset)
            return;
        for (int channel = 0; channel < 2; channel++) begin
            registered[channel] = ps ? serial_word(channel) : p[channel];
            applied[channel]    = applied[channel] | registered[channel];
        end
    endfunction

    function automatic void model_le_fall();
        if (in_reset)
            return;
        for (int channel = 0; channel < 2; channel++)
            applied[channel] = registered[channel];
    endfunction

    // --------------------------------------------------------------------
    // Comparison
    // --------------------------------------------------------------------

    task automatic report(string what, int channel, string name, int got, int expected);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("mismatch at %0t ns, %s: channel %0d %s = %0d, expected %0d",
                     $time, what, channel, name, got, expected);
    endtask

    task automatic compare(string what);
        for (int channel = 0; channel < 2; channel++) begin
            checks++;
            if (d[channel] !== applied[channel])
                report(what, channel, "d", d[channel], applied[channel]);
            checks++;
            if (sdo[channel] !== serial_out[channel])
                report(what, channel, "sdo", sdo[channel], serial_out[channel]);
        end
    endtask

    task automatic settle_and_compare(string what);
        #SETTLE;
        compare(what);
    endtask

    // --------------------------------------------------------------------
    // Pin drivers
    // --------------------------------------------------------------------

    task automatic clock_bit(bit value);
        sdi = value;
        settle_and_compare("SDI change");
        #(SDI_SETUP - SETTLE);
        sclk = 1'b1;
        model_sclk_rise();
        settle_and_compare("SCLK rise");
        #(SCLK_PERIOD / 2 - SETTLE);
        sclk = 1'b0;
        model_sclk_fall();
        settle_and_compare("SCLK fall");
        #(SCLK_PERIOD / 2 - SDI_SETUP - SETTLE);
    endtask

    // Bits go out MSB first, so the far channel's word leads
    task automatic shift_bits(bit [11:0] bits, int count);
        for (int i = count - 1; i >= 0; i--)
            clock_bit(bits[i]);
    endtask

    task automatic shift_chain(bit [5:0] second_word, bit [5:0] first_word);
        shift_bits({second_word, first_word}, 12);
    endtask

    task automatic set_parallel(bit [5:0] first_word, bit [5:0] second_word, bit select);
        p[0] = first_word;
        p[1] = second_word;
        ps   = select;
        settle_and_compare("P or PS change");
    endtask

    task automatic le_rise();
        le = 1'b1;
        model_le_rise();
        settle_and_compare("LE rise");
    endtask

    task automatic le_fall();
        le = 1'b0;
        model_le_fall();
        settle_and_compare("LE fall");
    endtask

    task automatic latch();
        le_rise();
        #(LE_PULSE / 2 - SETTLE);
        compare("LE high");
        #(LE_PULSE / 2);
        le_fall();
        #(LE_GAP - SETTLE);
    endtask

    task automatic reset_assert();
        rstn = 1'b0;
        in_reset = 1'b1;
        model_reset();
        settle_and_compare("RSTN low");
    endtask

    task automatic reset_release();
        rstn = 1'b1;
        in_reset = 1'b0;
        settle_and_compare("RSTN high");
    endtask

    task automatic reset_pulse();
        reset_assert();
        #(LE_GAP - SETTLE);
        reset_release();
        #(LE_GAP - SETTLE);
    endtask

    task automatic parallel_load(bit [5:0] first_word, bit [5:0] second_word);
        set_parallel(first_word, second_word, 1'b0);
        #(SDI_SETUP - SETTLE);
        latch();
    endtask

    // --------------------------------------------------------------------
    // Cases
    // --------------------------------------------------------------------

    task automatic case_random_words();
        bit [11:0] bits;
        int count;
        for (int word = 0; word < WORDS; word++) begin
            bits  = $random(seed);
            count = ($random(seed) & 1) ? 12 : 6;
            shift_bits(bits, count);
            set_parallel($random(seed), $random(seed), $random(seed));
            #(SDI_SETUP - SETTLE);
            latch();
        end
    endtask

    task automatic case_reset_in_serial_word();
        parallel_load(6'd0, 6'd0);
        shift_bits(12'b101, 3);
        reset_pulse();

        // Reset with SCLK high, released after the falling edge
        shift_bits(12'b10, 2);
        sdi = 1'b0;
        settle_and_compare("SDI change");
        #(SDI_SETUP - SETTLE);
        sclk = 1'b1;
        model_sclk_rise();
        settle_and_compare("SCLK rise");
        reset_assert();
        #(SCLK_PERIOD / 2);
        sclk = 1'b0;
        model_sclk_fall();
        settle_and_compare("SCLK fall in reset");
        #(SDI_SETUP - SETTLE);
        reset_release();

        set_parallel(6'd0, 6'd0, 1'b1);
        latch();
        shift_chain(6'd12, 6'd33);
        latch();
    endtask

    task automatic case_reset_in_le_pulse();
        parallel_load(6'd5, 6'd40);
        set_parallel(6'd18, 6'd3, 1'b0);
        le_rise();
        #(LE_PULSE / 2 - SETTLE);
        reset_pulse();
        le_fall();
        #(LE_GAP - SETTLE);
        parallel_load(6'd21, 6'd42);

        // Reset held across the falling edge of LE
        set_parallel(6'd9, 6'd17, 1'b0);
        le_rise();
        #(LE_PULSE / 2 - SETTLE);
        reset_assert();
        #(LE_PULSE / 2);
        le_fall();
        #(LE_GAP - SETTLE);
        reset_release();
        #(LE_GAP - SETTLE);
        parallel_load(6'd30, 6'd1);
    endtask

    task automatic case_back_to_back();
        parallel_load(6'd0, 6'd63);
        set_parallel(6'd1, 6'd62, 1'b0);
        le_rise();
        #(LE_PULSE - SETTLE);
        le_fall();
        set_parallel(6'd2, 6'd61, 1'b0);
        #(SDI_SETUP - 2 * SETTLE);
        le_rise();
        #(LE_PULSE - SETTLE);
        le_fall();
        set_parallel(6'd4, 6'd32, 1'b0);
        #(SDI_SETUP - 2 * SETTLE);
        le_rise();
        #(LE_PULSE - SETTLE);
        le_fall();
        #(LE_GAP - SETTLE);

        // The same serial word applied twice
        shift_chain(6'd44, 6'd19);
        set_parallel(6'd0, 6'd0, 1'b1);
        latch();
        latch();
    endtask

    task automatic case_shift_in_le_pulse();
        shift_chain(6'd50, 6'd13);
        set_parallel(6'd0, 6'd0, 1'b1);
        latch();
        le_rise();
        shift_chain(6'd7, 6'd56);
        le_fall();
        #(LE_GAP - SETTLE);
        latch();
    endtask

    // P and PS are read at the rising edge of LE only, so none of these
    // changes while LE is high may reach d
    task automatic case_pins_in_le_pulse();
        shift_chain(6'd11, 6'd27);
        parallel_load(6'd32, 6'd32);
        set_parallel(6'd31, 6'd31, 1'b0);
        le_rise();
        set_parallel(6'd0, 6'd63, 1'b0);
        set_parallel(6'd45, 6'd2, 1'b1);
        set_parallel(6'd45, 6'd2, 1'b0);
        #(LE_PULSE - 4 * SETTLE);
        le_fall();
        #(LE_GAP - SETTLE);

        // Port write 2 ns after the rising edge of LE
        parallel_load(6'd32, 6'd32);
        le_rise();
        #(2 - SETTLE);
        set_parallel(6'd31, 6'd31, 1'b0);
        #(LE_PULSE - 2 - SETTLE);
        le_fall();
        #(LE_GAP - SETTLE);

        // PS turned to the shift register 2 ns after the rising edge
        le_rise();
        #(2 - SETTLE);
        set_parallel(6'd31, 6'd31, 1'b1);
        #(LE_PULSE - 2 - SETTLE);
        le_fall();
        #(LE_GAP - SETTLE);

        // No LE edge, no change
        set_parallel(6'd17, 6'd60, 1'b0);
        set_parallel(6'd17, 6'd60, 1'b1);
    endtask

    task automatic case_intermediate_state();
        parallel_load(6'b101010, 6'b000111);
        parallel_load(6'b010101, 6'b111000);
        parallel_load(6'b000000, 6'b000000);
        parallel_load(6'b111111, 6'b100000);
        parallel_load(6'b000001, 6'b011111);
        shift_chain(6'b100000, 6'b011111);
        set_parallel(6'd0, 6'd0, 1'b1);
        latch();
    endtask

    task automatic case_daisy_chain();
        parallel_load(6'd0, 6'd0);
        shift_chain(6'b110010, 6'b001101);
        set_parallel(6'd0, 6'd0, 1'b1);
        latch();
        shift_chain(6'b000001, 6'b100000);
        latch();
    endtask

    // --------------------------------------------------------------------
    // Run
    // --------------------------------------------------------------------

    initial begin
        seed     = SEED;
        checks   = 0;
        failures = 0;
        sclk     = 1'b0;
        sdi      = 1'b0;
        le       = 1'b0;
        ps       = 1'b0;
        p[0]     = 6'd0;
        p[1]     = 6'd0;
        rstn     = 1'b1;

        // RSTN starts high so that its first fall is an event
        #LE_GAP;
        reset_pulse();

        case_daisy_chain();
        case_intermediate_state();
        case_back_to_back();
        case_shift_in_le_pulse();
        case_pins_in_le_pulse();
        case_reset_in_serial_word();
        case_reset_in_le_pulse();
        case_random_words();

        if (checks == 0) begin
            $display("no comparison was made");
            failures++;
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
