* Top-level wire loads
* Estimates until the drawn macro is extracted.
.param wire_in=50f wire_n=20f wire_x=10f wire_vcm=30f wire_out=20f
