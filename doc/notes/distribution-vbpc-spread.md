# Distribution: vbpc spread over corners

The pMOS cascode bias is a self-cascode of two pfet_01v8_lvt devices on a 2 MΩ res_high_po string. It gives the core mirror a VSD of 0.156 V at ss, 1.62 V and −40 °C, 0.225 V at tt and 0.286 V at ff, 1.98 V and 85 °C, so the ff figure is above the 0.25 V target. The cause is the bias current, which is vbpc divided by the resistor and changes by about two times from ss to ff, mostly with the supply. A longer top device would raise the ss figure and the ff figure together, so the spread cannot be moved inside the window by sizing alone. The fix, not yet made, is to feed the stack from a current that does not follow the supply, for example a copy of the nMOS bias branch. At ff the extra 0.04 V costs no compliance, because the sources stay within 0.11 % of their mid-rail value at vdd − 0.4 V there.

Figures are from the schematic, in hand operating-point decks of the distribution block at each corner (not committed).
