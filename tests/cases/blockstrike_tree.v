// strobe tree and lock bit of cfgreg8, registers reduced to their CK pins

module cfgreg8_tree (strobe, lock_d, locked);
  input strobe;
  input lock_d;
  output locked;

  wire strobe_filtered, strobe_buffered, strobe_n;
  wire [2:0] clock;
  wire [2:0] lock_d_filtered, lock_clock, lock_q;
  wire lock_voted;
  wire [7:0] next, stored;

  // strobe filter and clock drivers
  hvggf_x1 strobe_gf (.A(strobe), .Y(strobe_filtered));
  hvbuf_x2 strobe_buf (.A(strobe_filtered), .Y(strobe_buffered));
  hvinv_x4 strobe_inv (.A(strobe_buffered), .Y(strobe_n));
  hvinv_x4 clock_inv0 (.A(strobe_n), .Y(clock[0]));
  hvinv_x4 clock_inv1 (.A(strobe_n), .Y(clock[1]));
  hvinv_x4 clock_inv2 (.A(strobe_n), .Y(clock[2]));

  // lock bit
  hvggf_x1 lock_gd0 (.A(lock_d), .Y(lock_d_filtered[0]));
  hvggf_x1 lock_gc0 (.A(clock[2]), .Y(lock_clock[0]));
  hvdff_x1 lock_ff0 (.D(lock_d_filtered[0]), .CK(lock_clock[0]), .Q(lock_q[0]));
  hvggf_x1 lock_gd1 (.A(lock_d), .Y(lock_d_filtered[1]));
  hvggf_x1 lock_gc1 (.A(clock[2]), .Y(lock_clock[1]));
  hvdff_x1 lock_ff1 (.D(lock_d_filtered[1]), .CK(lock_clock[1]), .Q(lock_q[1]));
  hvggf_x1 lock_gd2 (.A(lock_d), .Y(lock_d_filtered[2]));
  hvggf_x1 lock_gc2 (.A(clock[2]), .Y(lock_clock[2]));
  hvdff_x1 lock_ff2 (.D(lock_d_filtered[2]), .CK(lock_clock[2]), .Q(lock_q[2]));
  hvmaj3_x1 lock_vote (.A(lock_q[0]), .B(lock_q[1]), .C(lock_q[2]), .Y(lock_voted));
  hvbuf_x2 locked_buf (.A(lock_voted), .Y(locked));

  // registers
  hvtmrdff_x1 bit0_reg (.D(next[0]), .CK(clock[0]), .Q(stored[0]));
  hvtmrdff_x1 bit1_reg (.D(next[1]), .CK(clock[0]), .Q(stored[1]));
  hvtmrdff_x1 bit2_reg (.D(next[2]), .CK(clock[0]), .Q(stored[2]));
  hvtmrdff_x1 bit3_reg (.D(next[3]), .CK(clock[1]), .Q(stored[3]));
  hvttmrdff_tight_x1 bit4_reg (.D(next[4]), .CK(clock[1]), .Q(stored[4]));
  hvttmrdff_tight_x1 bit5_reg (.D(next[5]), .CK(clock[1]), .Q(stored[5]));
  hvttmrdff_slow_x1 bit6_reg (.D(next[6]), .CK(clock[2]), .Q(stored[6]));
  hvttmrdff_slow_x1 bit7_reg (.D(next[7]), .CK(clock[2]), .Q(stored[7]));
endmodule
