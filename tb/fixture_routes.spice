* The route estimates of routes.spice hung on the macro of fixture.spice, for the benches that
* run its schematic around one drawn block. The including deck includes fixture.spice first.
.include routes.spice
xtank tp tn ct 0 dublo_tank_routes
xcarrier clkp clkn xdut.qp xdut.qn xdut.q2 0 dublo_carrier_routes
xtrimw xdut.g0 xdut.g1 xdut.g2 xdut.g3 xdut.g4 xdut.s0 xdut.s1 xdut.s2 xdut.s3 xdut.s4 0 dublo_trim_routes
