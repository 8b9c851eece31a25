// Reset test of trim_sar with unknown and floating inputs ahead of reset.
`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam real SLOT     = 4000.0;
    localparam real CLK_RISE = 100.0;
    localparam real CLK_FALL = 300.0;
    localparam real RELEASE  = 200.0;
    localparam int  SLOTS    = 10;

    logic       clk;
    logic       rst_n;
    logic       dec;
    logic [4:0] trim;
    logic       done;

    logic [5:0] unknown = '0;   // {done, trim} bits seen unknown after reset
    int checks = 0;

    trim_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .dec   (dec),
        .trim  (trim),
        .done  (done)
    );

    task automatic check(input string when);
        logic [5:0] outputs;
        string name;

        outputs = {done, trim};
        checks++;
        for (int i = 0; i < 6; i++) begin
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                name = $sformatf("trim[%0d]", i);
                if (i == 5)
                    name = "done";
                $display("FAIL %s: %s is %b", when, name, outputs[i]);
                unknown[i] = 1'b1;
            end
        end
    endtask

    // ONE ROUND
    // Inputs start at the given level (x or z), rst_n falls while clk and dec are still undriven,
    // and a search runs from slot 1 with a known dec from slot 2 on.
    task automatic round(input logic level);
        clk = level;
        rst_n = level;
        dec = level;
        #500 clk = 1'b1;
        #100 clk = level;
        #400 rst_n = 1'b0;
        #1 check($sformatf("rst_n low, inputs %b", level));
        #200 clk = 1'b1;
        #100 clk = level;
        #1 check($sformatf("clk under reset, dec %b", level));
        #(SLOT - 1302.0) clk = 1'b0;

        for (int slot = 1; slot <= SLOTS; slot++) begin
            #(CLK_RISE) clk = 1'b1;
            #(RELEASE - CLK_RISE);
            if (slot == 1)
                rst_n = 1'b1;
            #(CLK_FALL - RELEASE) clk = 1'b0;
            #1 check($sformatf("slot %0d after clk", slot));

            // slot 1's decision is discarded, so it stays unknown
            if (slot > 1)
                dec = (slot * 5) % 3 == 0;
            #(SLOT - CLK_FALL - 2.0) check($sformatf("slot %0d end", slot));
            #1;
        end
    endtask

    initial begin
        round(1'bx);
        round(1'bz);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        if (checks == 0)
            $fatal(1, "no check ran");
        $finish;
    end

endmodule
