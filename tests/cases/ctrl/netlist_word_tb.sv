// ==========================================================================
// netlist_word_tb.sv   atten_ctrl driven from a vector file
// ==========================================================================

`timescale 1ns / 1ps

module netlist_word_tb;

    logic       sclk;
    logic       sdi;
    logic       le;
    logic       ps;
    logic [5:0] p;
    logic       rstn;
    logic       sdo;
    logic [5:0] d;

    atten_ctrl dut (.*);

    initial begin
        reg [8*256-1:0] path;
        reg [8*256-1:0] line;
        reg [8*16-1:0]  signal;
        integer file;
        integer fields;
        integer value;
        real    at_ns;

        if (!$value$plusargs("vectors=%s", path)) begin
            $display("ERROR no +vectors=FILE");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR cannot open %s", path);
            $finish;
        end

        while (!$feof(file)) begin
            // Comments and blank lines give no time, so they are passed over.
            line = 0;
            void'($fgets(line, file));
            fields = $sscanf(line, "%f %s %b", at_ns, signal, value);
            if (fields < 2)
                continue;
            if (at_ns < $realtime) begin
                $display("ERROR %s: time %0.1f is out of order", path, at_ns);
                $finish;
            end
            #(at_ns - $realtime);
            case (signal)
                "sclk":   sclk = value[0];
                "sdi":    sdi  = value[0];
                "le":     le   = value[0];
                "ps":     ps   = value[0];
                "rstn":   rstn = value[0];
                "p":      p    = value[5:0];
                "sample": $display("sample %0d d=%06b sdo=%b", $rtoi(at_ns), d, sdo);
                "end":    ;
                default: begin
                    $display("ERROR %s: unknown signal %s", path, signal);
                    $finish;
                end
            endcase
        end
        $fclose(file);
        $finish;
    end

endmodule
