* test cell: gains 4, 2, 0.9 and 0.5 at codes 3 to 0 through a 159 MHz pole
.subckt gimfo_vga vdd vss inp inn outp outn ibias vcm g0 g1
bp xp vss v = v(vcm) + 0.5 * (0.5 + 0.4 * v(g0) / v(vdd) + 1.5 * v(g1) / v(vdd) + 1.6 * v(g0) * v(g1) / (v(vdd) * v(vdd))) * (v(inp) - v(inn))
bn xn vss v = v(vcm) - 0.5 * (0.5 + 0.4 * v(g0) / v(vdd) + 1.5 * v(g1) / v(vdd) + 1.6 * v(g0) * v(g1) / (v(vdd) * v(vdd))) * (v(inp) - v(inn))
rp xp outp 1k
rn xn outn 1k
cp outp vss 1p
cn outn vss 1p
.ends gimfo_vga
