# Delay cells as the decoder's port buffers

In the stock flow, `buffer_ports` is called without a buffer cell, and it put sky130_fd_sc_hd__clkdlybuf4s15_1 on all 70 pins of trim_decode (6 inputs, 64 outputs). That cell is a clock delay buffer. On the worst setup path at the slow corner (ss, −40 °C, 1.60 V), the input buffer adds 0.59 ns and the output buffer 0.86 ns, which is a quarter of the 6.16 ns path.

The cells are kept. The decoder has 20 ns between its pin budgets, and the setup slack is 13.8 ns at the slow corner. The extra delay also adds to the hold slack, which is 0.49 ns at the fast corner. If a later design needs the time, give the flow `BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2` in `flow/config.mk`.

The flow's clock tree step warns that it finds no clock net (CTS-0082, CTS-0083). That is expected, because the decoder is combinational and its clock is virtual.

Figures are from the flow bench (`signoff sim signoff/megref.toml flow --corner tt`), read again from its final database in OpenROAD with both corners loaded.
