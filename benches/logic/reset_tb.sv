// Counts sequencer output bits left unknown by reset, before and after its release.
`timescale 1ns / 1ps

module reset_tb;

  logic        clk;
  logic        rst_n;
  logic        chan_en;
  logic        trigger;
  logic [5:0]  code;
  logic [9:0]  cath_cycles, gap_cycles, anod_cycles, short_cycles;
  logic        anodic_first;
  logic [5:0]  code_b;
  logic        triphasic;
  logic        alternate;
  logic [7:0]  pulse_count;
  logic [15:0] period_cycles;
  logic        comp_hit;

  logic        bias_en, mirror_en, bridge_en, top_w, top_r, bot_w, bot_r, short_w, short_r, busy;
  logic [5:0]  dac_code;
  logic [1:0]  param_error;
  logic        compliance_flag;

  stim_sequencer dut (.*);

  wire [18:0] outputs = {bias_en, mirror_en, bridge_en, top_w, top_r, bot_w, bot_r,
                         short_w, short_r, busy, dac_code, param_error, compliance_flag};

  int unknown_in_reset;
  int unknown_after_release;

  function automatic int unknown_bits();
    int count = 0;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if ($isunknown(outputs[bit_index])) count++;
    return count;
  endfunction

  // RESET FROM TIME 0
  // Nonblocking, so that the reset edge reaches the flip-flops after every process has started.
  initial begin
    clk           <= 1'b0;
    rst_n         <= 1'b0;
    chan_en       <= 1'b1;
    trigger       <= 1'b1;
    code          <= 6'd63;
    cath_cycles   <= 10'd5;
    gap_cycles    <= 10'd2;
    anod_cycles   <= 10'd10;
    short_cycles  <= 10'd2;
    anodic_first  <= 1'b1;
    code_b        <= 6'd63;
    triphasic     <= 1'b1;
    alternate     <= 1'b1;
    pulse_count   <= 8'd2;
    period_cycles <= 16'd70;
    comp_hit      <= 1'b1;
  end

  initial begin
    unknown_in_reset      = 0;
    unknown_after_release = 0;

    // IN RESET, NO CLOCK EDGE YET
    #10;
    unknown_in_reset = unknown_bits();
    if (unknown_in_reset != 0) $display("unknown in reset: %b", outputs);

    // RELEASE AND FIRST CLOCKS
    // The trigger stays high, so the first clocks run a train of two short triphasic pulses
    // through every state, with comp_hit high throughout.
    #240 rst_n = 1'b1;
    repeat (150) begin
      #500 clk = 1'b1;
      #250;
      if (unknown_bits() != 0) $display("unknown after release at %0t: %b", $time, outputs);
      unknown_after_release += unknown_bits();
      #250 clk = 1'b0;
    end

    $display("unknown_in_reset = %0d", unknown_in_reset);
    $display("unknown_after_release = %0d", unknown_after_release);
    $display("reset test done");
    $finish;
  end

endmodule
