// Two-flop synchroniser of sky130_fd_sc_hd__dfxtp_1

module synchroniser (clk, async_in, sync_out);
  input clk;
  input async_in;
  output sync_out;
  wire meta;

  sky130_fd_sc_hd__dfxtp_1 first (.CLK(clk), .D(async_in), .Q(meta));
  sky130_fd_sc_hd__dfxtp_1 second (.CLK(clk), .D(meta), .Q(sync_out));
endmodule
