* PNP array
.subckt pnp_array ea e7 vss

* Q1, centre of the 3x3 common centroid
xq1 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q7, seven units around Q1
xq7a vss vss e7 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7b vss vss e7 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7c vss vss e7 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7d vss vss e7 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7e vss vss e7 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7f vss vss e7 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7g vss vss e7 sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummy, ninth site of the centroid
xqd vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_array
