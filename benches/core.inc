* fe_core among its neighbours

.include fixture.inc
.include ../cells/pz_filter.spice
.include ../cells/tia.spice
.include ../cells/discriminator.spice
.include ../cells/bias_gen.spice
.include neighbours.inc
