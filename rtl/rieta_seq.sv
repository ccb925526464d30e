module rieta_seq #(
    parameter int WAKE_CYCLES = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic trig_en,
    output logic rdy
);

  localparam int COUNT_BITS = WAKE_CYCLES > 1 ? $clog2(WAKE_CYCLES) : 1;

  if (WAKE_CYCLES < 1) begin : g_check
    $error("WAKE_CYCLES must be at least 1");
  end

  logic gclk;
  logic clear_n;
  logic [1:0] sync;
  logic [COUNT_BITS-1:0] count;

  // the gate takes the raw en, so an en low pulse shorter than a clock
  // period still reopens it, and the clock stops in sleep
  sg13g2_lgcp_1 clock_gate (
      .GCLK(gclk),
      .CLK (clk),
      .GATE(en)
  );

  assign clear_n = rst_n & en;

  // only sync[0] can see en released near a clock edge
  always_ff @(posedge gclk or negedge clear_n) begin
    if (!clear_n) sync <= '0;
    else sync <= {sync[0], en};
  end

  // wake-up count
  always_ff @(posedge gclk or negedge clear_n) begin
    if (!clear_n) begin
      count   <= '0;
      trig_en <= 1'b0;
    end else if (sync[1] && !trig_en) begin
      count   <= count + 1'b1;
      trig_en <= count == COUNT_BITS'(WAKE_CYCLES - 1);
    end
  end

  assign rdy = trig_en;
  assign bias_en = en | trig_en;

endmodule
