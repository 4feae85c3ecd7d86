# Start-up layout: contacts at the corners of the pnp tie ring

The sense pnps sit in one column of four inside a ring of substrate ties, drawn with the tie-ring code
of the core's 3 × 3 array. Each side of the ring fills its own box with licon cuts, centred. In the
core the side boxes and the top and bottom boxes abut, and the centring happens to leave 0.2 µm
between the cuts where they meet. In the start-up's column the top box is 6.9 µm long, its cuts
start 0.125 µm from its end, and they came within 0.16 µm of the cuts of the side boxes. Both halves
of DRC reported licon.2 (contact spacing below 0.17 µm) at the corners of the ring, 8 errors in
KLayout and 12 in Magic.

The top and bottom boxes now stop 0.1 µm inside the column instead of 0.1 µm outside it, so their cuts
keep at least 0.2 µm from the side boxes' cuts whatever the length of the column. The ring's tap, li
and met1 are unchanged.

Figures are from `signoff run signoff/startup.toml --only drc,lvs,pex` on the drawn start-up, before
and after the change.
