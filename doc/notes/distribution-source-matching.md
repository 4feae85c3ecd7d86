# Distribution: source pair matching

The first sizing of the pMOS reference and the sources used four pfet_01v8 units of w=40 l=4 per device, which gives a Pelgrom estimate of 0.35 % at gm/ID 15. A 60-sample mismatch run of one such pair at tt, 27 °C and 1.8 V (the sign-off model header with `MC_MM_SWITCH=1`) gave a current sigma of 0.50 %, so the estimate from the 5.9 mV·µm coefficient is optimistic for this device. Six units of w=40 l=5 gave 0.38 % in the same run. The block now uses six units of w=40 l=6 (1440 µm² per device), and the 30-sample block run puts a sink against isrc0 at 0.42 to 0.44 % against the 0.5 % budget.

Figures are from the schematic, in hand decks of the distribution block alone with a 2 uA test current into ref (not committed), seeds 1 to 60.
