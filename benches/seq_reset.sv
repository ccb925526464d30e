`timescale 1ns / 1ps

module seq_reset;

  localparam real PERIOD = 25.0;
  localparam int CYCLES = 12;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  wire bias_en, trig_en, rdy;
  bit checking = 0;
  int samples = 0;
  int unknown = 0;

  rieta_seq dut (.*);

  // clock unknown at power-up, then 40 MHz
  initial begin
    #10 clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // every output is sampled on both clock phases from the reset on
  always @(clk) if (checking) sample();
  always @(posedge checking) sample();

  task automatic sample();
    logic [2:0] outputs = {bias_en, trig_en, rdy};
    samples++;
    if ($isunknown(outputs)) begin
      unknown++;
      $display("unknown at %0.3f ns: bias_en %b trig_en %b rdy %b", $realtime, bias_en, trig_en, rdy);
    end
  endtask

  // reset by +reset=rst_n (RST_N low, EN high) or +reset=en (EN low, RST_N high), or none at all with +reset=none
  initial begin
    string reset;
    if (!$value$plusargs("reset=%s", reset)) $fatal(1, "no +reset= given");

    #17;
    if (reset == "rst_n") begin
      rst_n = 1'b0;
      en = 1'b1;
    end else if (reset == "en") begin
      rst_n = 1'b1;
      en = 1'b0;
    end else if (reset == "none") begin
      rst_n = 1'b1;
      en = 1'b1;
    end else $fatal(1, "unknown reset %s", reset);
    #1 checking = 1;

    // release, wake-up count, sleep and a second wake
    #(2 * PERIOD);
    rst_n = 1'b1;
    en = 1'b1;
    #(CYCLES * PERIOD) en = 1'b0;
    #(3 * PERIOD) en = 1'b1;
    #(CYCLES * PERIOD);

    if (trig_en !== 1'b1) $display("trig_en is %b at the end, not released", trig_en);
    $display("samples %0d unknown %0d", samples, unknown);
    $finish;
  end

endmodule
