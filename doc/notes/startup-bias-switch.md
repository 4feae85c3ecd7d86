# Start-up: the bias branch's power-down switch

The start-up's 4.7 MΩ bias branch is cut in power-down by a pMOS in series at vdd, with its gate
on pd. The first cut used a standard pfet_01v8 (w = 0.42 µm, l = 0.5 µm). Its threshold is about
1.17 V at ss and −40 °C, so during the 10 µs supply ramp the branch stayed cut until vdd had passed
that level, and the comparator and the pull-downs got their bias late. The startup bench at
ss_cold and −40 °C read t99 = 12.88 µs, against 11.75 µs for the circuit without the power-down
devices (extracted core, `signoff sim signoff/megref.toml startup --corner ss_cold --at temp=-40`,
on commits 2cd9f92 and cf7d930).

The switch is now a pfet_01v8_lvt (w = 0.42 µm, l = 1 µm), which conducts from a lower supply in
the ramp. The same run reads 12.21 µs. An lvt pMOS in the pd inverter and lvt cascode-string
switches in the distribution were tried as well and moved t99 by less than 0.05 µs, so they were
left as standard devices. The remaining 0.46 µs was not traced further. It leaves 7.8 µs of margin
to the 20 µs row and 2.8 µs to the plan's 15 µs target.
