* test cell: gain 4 with outputs limited to v(vcm) - 0.1 V on either side of v(vcm)
.subckt gimfo_vga vdd vss inp inn outp outn ibias vcm g0 g1
bp outp vss v = v(vcm) + (v(vcm) - 0.1) * tanh(2 * (v(inp) - v(inn)) / (v(vcm) - 0.1))
bn outn vss v = v(vcm) - (v(vcm) - 0.1) * tanh(2 * (v(inp) - v(inn)) / (v(vcm) - 0.1))
.ends gimfo_vga
