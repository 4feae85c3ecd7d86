# Decoder mapped to power-domain cells

The first synthesis of the decoder let abc pick sky130_fd_sc_hd__lpflow_inputiso1p_1 and sky130_fd_sc_hd__lpflow_isobufsrc_1 as plain gates. Those cells are meant for isolation between power domains and the stock flow's sky130hd platform will not place them. The synthesis script now passes every lpflow and probe cell to abc as dont_use.

A `check -assert` after abc also failed with 64 undriven outputs, because Yosys did not know the directions of the kit cells' pins. The script reads the Liberty file with `read_liberty -lib` before the RTL, so the check sees the cell outputs.
