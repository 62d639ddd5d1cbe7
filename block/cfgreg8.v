// cfgreg8 configuration register

module cfgreg8 (strobe, d, lock_d, q, locked, id);
  input strobe;
  input [7:0] d;
  input lock_d;
  output [7:0] q;
  output locked;
  output [3:0] id;

  wire strobe_filtered, strobe_buffered;
  wire [2:0] strobe_n;
  wire [8:0] clock;
  wire [2:0] lock_d_filtered, lock_clock, lock_q;
  wire lock_voted;
  wire [1:0] lock, lock_n;
  wire [7:0] stored, next, next_driven, loaded, held, low, high;
  wire id1_high, id3_high;

  // strobe filter and clock tree
  // A TMR register's CK pin is about 62 fF, so each register has a clock
  // inverter of its own.
  hvggf_x1 strobe_gf (.A(strobe), .Y(strobe_filtered));
  hvbuf_x4 strobe_buf (.A(strobe_filtered), .Y(strobe_buffered));
  hvinv_x4 strobe_inv0 (.A(strobe_buffered), .Y(strobe_n[0]));
  hvinv_x4 strobe_inv1 (.A(strobe_buffered), .Y(strobe_n[1]));
  hvinv_x4 strobe_inv2 (.A(strobe_buffered), .Y(strobe_n[2]));
  hvinv_x4 clock_inv0 (.A(strobe_n[0]), .Y(clock[0]));
  hvinv_x4 clock_inv1 (.A(strobe_n[0]), .Y(clock[1]));
  hvinv_x4 clock_inv2 (.A(strobe_n[0]), .Y(clock[2]));
  hvinv_x4 clock_inv3 (.A(strobe_n[1]), .Y(clock[3]));
  hvinv_x4 clock_inv4 (.A(strobe_n[1]), .Y(clock[4]));
  hvinv_x4 clock_inv5 (.A(strobe_n[1]), .Y(clock[5]));
  hvinv_x4 clock_inv6 (.A(strobe_n[2]), .Y(clock[6]));
  hvinv_x4 clock_inv7 (.A(strobe_n[2]), .Y(clock[7]));
  hvinv_x4 clock_inv8 (.A(strobe_n[2]), .Y(clock[8]));

  // lock bit, three copies and a voter
  hvggf_x1 lock_gd0 (.A(lock_d), .Y(lock_d_filtered[0]));
  hvggf_x1 lock_gc0 (.A(clock[8]), .Y(lock_clock[0]));
  hvdff_x1 lock_ff0 (.D(lock_d_filtered[0]), .CK(lock_clock[0]), .Q(lock_q[0]));

  hvggf_x1 lock_gd1 (.A(lock_d), .Y(lock_d_filtered[1]));
  hvggf_x1 lock_gc1 (.A(clock[8]), .Y(lock_clock[1]));
  hvdff_x1 lock_ff1 (.D(lock_d_filtered[1]), .CK(lock_clock[1]), .Q(lock_q[1]));

  hvggf_x1 lock_gd2 (.A(lock_d), .Y(lock_d_filtered[2]));
  hvggf_x1 lock_gc2 (.A(clock[8]), .Y(lock_clock[2]));
  hvdff_x1 lock_ff2 (.D(lock_d_filtered[2]), .CK(lock_clock[2]), .Q(lock_q[2]));

  hvmaj3_x1 lock_vote (.A(lock_q[0]), .B(lock_q[1]), .C(lock_q[2]), .Y(lock_voted));
  hvbuf_x2 locked_buf (.A(lock_voted), .Y(locked));
  hvbuf_x2 lock_buf0 (.A(lock_voted), .Y(lock[0]));
  hvbuf_x2 lock_buf1 (.A(lock_voted), .Y(lock[1]));
  hvinv_x4 lock_inv0 (.A(lock[0]), .Y(lock_n[0]));
  hvinv_x1 lock_inv1 (.A(lock[1]), .Y(lock_n[1]));

  // bit 0, spatial TMR
  hvtielo bit0_tielo (.Y(low[0]));
  hvtiehi bit0_tiehi (.Y(high[0]));
  hvmaj3_x1 bit0_load (.A(d[0]), .B(lock_n[0]), .C(low[0]), .Y(loaded[0]));
  hvmaj3_x1 bit0_hold (.A(stored[0]), .B(lock[0]), .C(low[0]), .Y(held[0]));
  hvmaj3_x1 bit0_join (.A(loaded[0]), .B(held[0]), .C(high[0]), .Y(next[0]));
  hvbuf_x2 bit0_drive (.A(next[0]), .Y(next_driven[0]));
  hvtmrdff_x1 bit0_reg (.D(next_driven[0]), .CK(clock[0]), .Q(stored[0]));
  hvbuf_x2 bit0_buf (.A(stored[0]), .Y(q[0]));

  // bit 1, spatial TMR
  hvtielo bit1_tielo (.Y(low[1]));
  hvtiehi bit1_tiehi (.Y(high[1]));
  hvmaj3_x1 bit1_load (.A(d[1]), .B(lock_n[0]), .C(low[1]), .Y(loaded[1]));
  hvmaj3_x1 bit1_hold (.A(stored[1]), .B(lock[0]), .C(low[1]), .Y(held[1]));
  hvmaj3_x1 bit1_join (.A(loaded[1]), .B(held[1]), .C(high[1]), .Y(next[1]));
  hvbuf_x2 bit1_drive (.A(next[1]), .Y(next_driven[1]));
  hvtmrdff_x1 bit1_reg (.D(next_driven[1]), .CK(clock[1]), .Q(stored[1]));
  hvbuf_x2 bit1_buf (.A(stored[1]), .Y(q[1]));

  // bit 2, spatial TMR
  hvtielo bit2_tielo (.Y(low[2]));
  hvtiehi bit2_tiehi (.Y(high[2]));
  hvmaj3_x1 bit2_load (.A(d[2]), .B(lock_n[0]), .C(low[2]), .Y(loaded[2]));
  hvmaj3_x1 bit2_hold (.A(stored[2]), .B(lock[0]), .C(low[2]), .Y(held[2]));
  hvmaj3_x1 bit2_join (.A(loaded[2]), .B(held[2]), .C(high[2]), .Y(next[2]));
  hvbuf_x2 bit2_drive (.A(next[2]), .Y(next_driven[2]));
  hvtmrdff_x1 bit2_reg (.D(next_driven[2]), .CK(clock[2]), .Q(stored[2]));
  hvbuf_x2 bit2_buf (.A(stored[2]), .Y(q[2]));

  // bit 3, spatial TMR
  hvtielo bit3_tielo (.Y(low[3]));
  hvtiehi bit3_tiehi (.Y(high[3]));
  hvmaj3_x1 bit3_load (.A(d[3]), .B(lock_n[0]), .C(low[3]), .Y(loaded[3]));
  hvmaj3_x1 bit3_hold (.A(stored[3]), .B(lock[0]), .C(low[3]), .Y(held[3]));
  hvmaj3_x1 bit3_join (.A(loaded[3]), .B(held[3]), .C(high[3]), .Y(next[3]));
  hvbuf_x2 bit3_drive (.A(next[3]), .Y(next_driven[3]));
  hvtmrdff_x1 bit3_reg (.D(next_driven[3]), .CK(clock[3]), .Q(stored[3]));
  hvbuf_x2 bit3_buf (.A(stored[3]), .Y(q[3]));

  // bit 4, temporal TMR at 300 ps
  hvtielo bit4_tielo (.Y(low[4]));
  hvtiehi bit4_tiehi (.Y(high[4]));
  hvmaj3_x1 bit4_load (.A(d[4]), .B(lock_n[0]), .C(low[4]), .Y(loaded[4]));
  hvmaj3_x1 bit4_hold (.A(stored[4]), .B(lock[1]), .C(low[4]), .Y(held[4]));
  hvmaj3_x1 bit4_join (.A(loaded[4]), .B(held[4]), .C(high[4]), .Y(next[4]));
  hvbuf_x2 bit4_drive (.A(next[4]), .Y(next_driven[4]));
  hvttmrdff_tight_x1 bit4_reg (.D(next_driven[4]), .CK(clock[4]), .Q(stored[4]));
  hvbuf_x2 bit4_buf (.A(stored[4]), .Y(q[4]));

  // bit 5, temporal TMR at 300 ps
  hvtielo bit5_tielo (.Y(low[5]));
  hvtiehi bit5_tiehi (.Y(high[5]));
  hvmaj3_x1 bit5_load (.A(d[5]), .B(lock_n[0]), .C(low[5]), .Y(loaded[5]));
  hvmaj3_x1 bit5_hold (.A(stored[5]), .B(lock[1]), .C(low[5]), .Y(held[5]));
  hvmaj3_x1 bit5_join (.A(loaded[5]), .B(held[5]), .C(high[5]), .Y(next[5]));
  hvbuf_x2 bit5_drive (.A(next[5]), .Y(next_driven[5]));
  hvttmrdff_tight_x1 bit5_reg (.D(next_driven[5]), .CK(clock[5]), .Q(stored[5]));
  hvbuf_x2 bit5_buf (.A(stored[5]), .Y(q[5]));

  // bit 6, temporal TMR at 600 ps
  hvtielo bit6_tielo (.Y(low[6]));
  hvtiehi bit6_tiehi (.Y(high[6]));
  hvmaj3_x1 bit6_load (.A(d[6]), .B(lock_n[1]), .C(low[6]), .Y(loaded[6]));
  hvmaj3_x1 bit6_hold (.A(stored[6]), .B(lock[1]), .C(low[6]), .Y(held[6]));
  hvmaj3_x1 bit6_join (.A(loaded[6]), .B(held[6]), .C(high[6]), .Y(next[6]));
  hvbuf_x2 bit6_drive (.A(next[6]), .Y(next_driven[6]));
  hvttmrdff_slow_x1 bit6_reg (.D(next_driven[6]), .CK(clock[6]), .Q(stored[6]));
  hvbuf_x2 bit6_buf (.A(stored[6]), .Y(q[6]));

  // bit 7, temporal TMR at 600 ps
  hvtielo bit7_tielo (.Y(low[7]));
  hvtiehi bit7_tiehi (.Y(high[7]));
  hvmaj3_x1 bit7_load (.A(d[7]), .B(lock_n[1]), .C(low[7]), .Y(loaded[7]));
  hvmaj3_x1 bit7_hold (.A(stored[7]), .B(lock[1]), .C(low[7]), .Y(held[7]));
  hvmaj3_x1 bit7_join (.A(loaded[7]), .B(held[7]), .C(high[7]), .Y(next[7]));
  hvbuf_x2 bit7_drive (.A(next[7]), .Y(next_driven[7]));
  hvttmrdff_slow_x1 bit7_reg (.D(next_driven[7]), .CK(clock[7]), .Q(stored[7]));
  hvbuf_x2 bit7_buf (.A(stored[7]), .Y(q[7]));

  // identification code 4'b1010
  // hvtiehi's max_capacitance is under the ports' 50 fF, so a buffer drives
  // each high bit.
  hvtielo id0_tie (.Y(id[0]));
  hvtiehi id1_tie (.Y(id1_high));
  hvbuf_x2 id1_buf (.A(id1_high), .Y(id[1]));
  hvtielo id2_tie (.Y(id[2]));
  hvtiehi id3_tie (.Y(id3_high));
  hvbuf_x2 id3_buf (.A(id3_high), .Y(id[3]));
endmodule
