* Top-level wire loads on the channel's nets

.include wire_values.inc
cwire_in in vss {wire_in}
cwire_n n vss {wire_n}
cwire_x x vss {wire_x}
cwire_vcm vcm vss {wire_vcm}
cwire_out tia_out vss {wire_out}
