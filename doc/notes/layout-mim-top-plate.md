# Core layout: MIM top plate on a met4 comb

The first drawing of the core covered the whole 40 um by 40 um capm with met4, as the kit's MIM PCell does,
and filled it with via3. Magic's extraction then reported 137 fF from ccz to vdd beside the 3.2 pF MIM device:
it counts the met4 to met3 overlap over the plate, although capm, at the same potential as met4, lies between
them. The core now contacts the top plate with a met4 comb (one bar along the top edge and three 1 um
fingers, via3 under all of them), which the kit's rules allow, since they ask only that capm enclose each
via3. ccz to vdd fell to 33 fF and the core's wiring capacitance from 509 fF to 407 fF, with DRC and LVS
still clean.

Figures are from `signoff run signoff/megref_core.toml --only drc,lvs,pex` on the drawn core, before and
after the change.
